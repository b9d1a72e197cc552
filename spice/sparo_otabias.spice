* Sparo OTA bias
.subckt sparo_otabias vdd vss en obias ocasc

* Loop
* A weak-inversion beta multiplier. With the small device's body on vss, the resistor carries
* UT ln 8 whatever the slope factor, so the OTA input's gm, a copy of the current over n UT,
* follows only the kit resistor and n, and not the shared bias or its corners.
xdiode_p1 diode_p obias vdd vdd sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two OTA load units in series give 1/16 of its 1 uA
xdiode_p2 obias obias diode_p vdd sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ second half
xmirror_p1 mirror_p obias vdd vdd sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matches the diode
xmirror_p2 ngate obias mirror_p vdd sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ second half
xunit ngate ngate vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ weak inversion at 62 nA with VGS above 4 UT at fast_hot
xwide1 obias ngate degen vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ eight units, ratio K = 8
xwide2 obias ngate degen vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit
xwide3 obias ngate degen vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit
xwide4 obias ngate degen vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit
xwide5 obias ngate degen vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit
xwide6 obias ngate degen vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit
xwide7 obias ngate degen vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit
xwide8 obias ngate degen vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit

* Degeneration, 1.15 Mohm of rppd
* rppd moves 170 ppm/K and 10 % over its corners, where rhigh moves -2300 ppm/K and 25 %.
xdegen1 degen degen1 vss rppd w=0.5u l=280u $ 553 squares, 1.15 Mohm in all
xdegen2 degen1 degen2 vss rppd w=0.5u l=280u $ segment
xdegen3 degen2 degen3 vss rppd w=0.5u l=280u $ segment
xdegen4 degen3 degen4 vss rppd w=0.5u l=280u $ segment
xdegen5 degen4 degen5 vss rppd w=0.5u l=280u $ segment
xdegen6 degen5 degen6 vss rppd w=0.5u l=280u $ segment
xdegen7 degen6 degen7 vss rppd w=0.5u l=280u $ segment
xdegen8 degen7 foot vss rppd w=0.5u l=280u $ segment

* Cascode gate for the OTA's PMOS loads
xcasc_diode1 casc_mid ocasc vdd vdd sg13_lv_pmos w=0.15u l=7u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 14 um diode at 31 nA, as for pcasc
xcasc_diode2 ocasc ocasc casc_mid vdd sg13_lv_pmos w=0.15u l=7u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ second half
xcasc_sink ocasc ngate foot vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ half a unit, 31 nA

* Start-up
* start sits high while the loop is dead and pulls obias down, so that the PMOS mirror feeds the
* unit. Once the loop runs, a unit copy sinks 62 nA against the weak pull-up, whose current also
* falls as ngate rises. The pull acts on obias, not on ngate, because current forced into the unit
* would turn its own copy on and stop the start-up short of the loop.
xstart_en start_top en_b vdd vdd sg13_hv_pmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ switch
xstart_up1 start_up1 ngate start_top vdd sg13_hv_pmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stack of 6, weak pull-up
xstart_up2 start_up2 ngate start_up1 vdd sg13_hv_pmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stack
xstart_up3 start_up3 ngate start_up2 vdd sg13_hv_pmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stack
xstart_up4 start_up4 ngate start_up3 vdd sg13_hv_pmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stack
xstart_up5 start_up5 ngate start_up4 vdd sg13_hv_pmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stack
xstart_up6 start ngate start_up5 vdd sg13_hv_pmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stack
xstart_down start ngate vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit copy
xstart_pull obias start vss vss sg13_lv_nmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ a few uA when dead, long against leakage while start idles near 0

* Power-down
* The long LV devices leak about 4 nA each at VGS = 0 on fast devices at 70 C, so the footer cuts
* the wide side and the cascode sink from vss.
xinv_p en_b en vdd vdd sg13_hv_pmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum HV
xinv_n en_b en vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum HV
xoff_obias obias en vdd vdd sg13_hv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ switch
xoff_ocasc ocasc en vdd vdd sg13_hv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ switch
xoff_ngate ngate en_b vss vss sg13_hv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ switch
xfoot foot en vss vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ about 3 kohm, 0.3 % of the degeneration
xoff_start start en_b vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum HV
.ends sparo_otabias
