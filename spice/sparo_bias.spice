* Sparo bias
.subckt sparo_bias vdd vss en pbias pcasc bias_ok

* Diode branch
* The unit current is set where the LV stack, in saturation with its gate on gate_hv, carries the
* same current as the unit diode. The HV and LV thresholds move together across corners, so the
* current follows the overdrive of the LV stack rather than a small threshold difference.
xsource_a source_a pbias vdd vdd sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit source, sets pbias
xcasc_a pbias pcasc source_a vdd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit cascode
xlv1 pbias gate_hv lv1 vss sg13_lv_nmos w=0.15u l=9.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ stack of 4, 38 um sets 125 nA at tt
xlv2 lv1 gate_hv lv2 vss sg13_lv_nmos w=0.15u l=9.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ stack
xlv3 lv2 gate_hv lv3 vss sg13_lv_nmos w=0.15u l=9.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ stack
xlv4 lv3 gate_hv vss vss sg13_lv_nmos w=0.15u l=9.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ stack

* HV branch
xsource_b1 source_b1 pbias vdd vdd sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two units in series give half the current
xsource_b2 source_b2 pbias source_b1 vdd sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ second half
xcasc_b gate_hv pcasc source_b2 vdd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit cascode
xdiode_hv gate_hv gate_hv vss vss sg13_hv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ subthreshold at 62 nA

* Cascode gate
xcasc_diode1 casc_mid pcasc vdd vdd sg13_lv_pmos w=0.15u l=7u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ 14 um diode leaves about 0.16 V across each unit source
xcasc_diode2 pcasc pcasc casc_mid vdd sg13_lv_pmos w=0.15u l=7u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ second half of the diode
xcasc_sink1 pcasc gate_hv casc_sink vss sg13_hv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two HV units in series, 31 nA
xcasc_sink2 casc_sink gate_hv vss vss sg13_hv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ second half

* Run detector
* sense is high while half a unit, through a cascode, beats a copy of the LV stack three times as long.
* At the operating point the copy carries a third of the unit current, and the LV current falls more
* slowly than the loop current below it, so sense falls near half the unit current at every corner.
xsense_p1 sense_p pbias vdd vdd sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ half unit
xsense_p2 sense_c pbias sense_p vdd sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ second half
xsense_c sense pcasc sense_c vdd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ cascode, so sense waits for pcasc too
xsense_n1 sense gate_hv sense_n1 vss sg13_lv_nmos w=0.15u l=9.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ stack of 12, a third of the loop stack
xsense_n2 sense_n1 gate_hv sense_n2 vss sg13_lv_nmos w=0.15u l=9.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ stack
xsense_n3 sense_n2 gate_hv sense_n3 vss sg13_lv_nmos w=0.15u l=9.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ stack
xsense_n4 sense_n3 gate_hv sense_n4 vss sg13_lv_nmos w=0.15u l=9.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ stack
xsense_n5 sense_n4 gate_hv sense_n5 vss sg13_lv_nmos w=0.15u l=9.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ stack
xsense_n6 sense_n5 gate_hv sense_n6 vss sg13_lv_nmos w=0.15u l=9.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ stack
xsense_n7 sense_n6 gate_hv sense_n7 vss sg13_lv_nmos w=0.15u l=9.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ stack
xsense_n8 sense_n7 gate_hv sense_n8 vss sg13_lv_nmos w=0.15u l=9.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ stack
xsense_n9 sense_n8 gate_hv sense_n9 vss sg13_lv_nmos w=0.15u l=9.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ stack
xsense_n10 sense_n9 gate_hv sense_n10 vss sg13_lv_nmos w=0.15u l=9.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ stack
xsense_n11 sense_n10 gate_hv sense_n11 vss sg13_lv_nmos w=0.15u l=9.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ stack
xsense_n12 sense_n11 gate_hv vss vss sg13_lv_nmos w=0.15u l=9.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ stack

* Dead detector
* With the loop dead, both sides of the run detector are off. The weak HV pull-up, on only while
* gate_hv is low, then holds sense low through a small mirror, on any supply ramp.
xdead_en dead_top en_b vdd vdd sg13_hv_pmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ switch
xdead_up1 dead_up1 gate_hv dead_top vdd sg13_hv_pmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stack of 6, 10 to 40 nA when dead, 6 nA at fast_hot when running
xdead_up2 dead_up2 gate_hv dead_up1 vdd sg13_hv_pmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stack
xdead_up3 dead_up3 gate_hv dead_up2 vdd sg13_hv_pmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stack
xdead_up4 dead_up4 gate_hv dead_up3 vdd sg13_hv_pmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stack
xdead_up5 dead_up5 gate_hv dead_up4 vdd sg13_hv_pmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stack
xdead_up6 dead gate_hv dead_up5 vdd sg13_hv_pmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ stack
xdead_ref1 dead dead dead_ref vss sg13_hv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ mirror input, two in series
xdead_ref2 dead_ref dead vss vss sg13_hv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ second half
xdead_down dead gate_hv vss vss sg13_hv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ takes the pull-up current once gate_hv runs
xdead_sense1 sense dead dead_copy vss sg13_hv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ copy of the mirror input
xdead_sense2 dead_copy dead vss vss sg13_hv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ second half
xdead_off dead en_b vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum HV

* Start-up control
xstart_p1 start_mid sense vdd vdd sg13_hv_pmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum HV
xstart_p2 start en_b start_mid vdd sg13_hv_pmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum HV
xstart_n1 start sense vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum HV
xstart_n2 start en_b vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum HV
xstart_inv_p start_b start vdd vdd sg13_hv_pmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum HV
xstart_inv_n start_b start vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum HV

* Start-up
* All three act together while sense is low. pcasc must come down as well, since the cascodes
* block every unit until it does. While the sequencer is in reset, leg A of the core tracks pbias and
* pcasc on its 2 pF hold capacitors, and these pulls are sized for that load.
xstart_gate gate_hv start_b vdd vdd sg13_hv_pmos w=0.3u l=8u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ about 200 nA, brings gate_hv near its running level
xstart_bias pbias start vss vss sg13_hv_nmos w=0.3u l=8u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ about 1 uA at tt, moves pbias with leg A's 2 pF attached
xstart_casc pcasc start vss vss sg13_hv_nmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ about 2 uA at tt, pcasc carries 2 pF of leg A too

* Ready delay
* wait discharges at a quarter of the unit current once sense is high, so bias_ok rises 2 to 6 us
* later, after the current has settled. A low sense or en recharges wait at once.
xwait_p1 wait sense vdd vdd sg13_hv_pmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum HV
xwait_p2 wait en vdd vdd sg13_hv_pmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum HV
xwait_n1 wait sense wait_n1 vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum HV
xwait_n2 wait_n1 en wait_n2 vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum HV
xwait_limit1 wait_n2 gate_hv wait_n3 vss sg13_hv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two HV units in series, 31 nA
xwait_limit2 wait_n3 gate_hv vss vss sg13_hv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ second half
xwait_cap vdd wait vdd vdd sg13_lv_pmos w=4u l=7u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ about 0.25 pF, tied to vdd so wait follows a supply ramp

* Latch the run
* Once bias_ok is up, wait is held low until en falls, so that a dip of pbias and pcasc when leg A
* of the core switches cannot reset the sequencer again.
xlatch_a wait bias_ok latch_mid vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ beats the minimum pull-up of sense
xlatch_b latch_mid en vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ lets en low recharge wait

* Output
xok_p1 ok_mid wait vdd vdd sg13_hv_pmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak pair, limits the crossover current while wait moves slowly
xok_p2 bias_ok wait ok_mid vdd sg13_hv_pmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ second half
xok_n bias_ok wait vss vss sg13_hv_nmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ wide, holds bias_ok low below 0.5 V of supply
xok_hold bias_ok vss cap_cmim w=3u l=3u $ about 14 fF, holds bias_ok low on a fast ramp

* Power-down
xinv_p en_b en vdd vdd sg13_hv_pmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum HV
xinv_n en_b en vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum HV
xoff_pbias pbias en vdd vdd sg13_hv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ switch
xoff_pcasc pcasc en vdd vdd sg13_hv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ switch
xoff_gate gate_hv en_b vss vss sg13_hv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ switch
xoff_sense sense en_b vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ primes the start-up for the next enable
.ends sparo_bias
