* Sparo core
.subckt sparo_core vdd vss en kick core_on pbias pcasc core_a core_b

* Leg A source, 8 units
xsource_a source_a bias_a vdd vdd sg13_lv_pmos w=8u l=4u ng=8 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ 8 units, 1.0 uA
xcasc_a feed_a casc_a source_a vdd sg13_lv_pmos w=8u l=1u ng=8 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ 8 unit cascodes

* Leg A switch
* The switch sits in series with the cascode drain, where it only steers the current. At slow_cold
* and 1.08 V its gate drive is about 0.6 V, and a narrower switch lifts the cascode drain out of
* saturation.
xswitch_a feed_a on_late core_a vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ wide enough to pass 1 uA with 0.6 V of gate drive at slow_cold and 1.08 V

* Held gates of leg A
* When leg A turns on, its cascode's channel charge and the source's drain swing kick its gates. The
* gates are cut from pbias and pcasc before the switch closes and held on 2 pF, so the kick stays in
* leg A and its current is constant through the sample. They follow the shared bias again while
* leg A is off.
xtrack_bias_n pbias on_b1 bias_a vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum, little charge
xtrack_bias_p pbias on_d2 bias_a vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ passes pbias near vdd
xtrack_casc_n pcasc on_b1 casc_a vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum, little charge
xtrack_casc_p pcasc on_d2 casc_a vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ passes pcasc near vdd
xhold_bias bias_a vdd cap_cmim w=36.46u l=36.46u $ 2 pF to vdd halves the kick, and the held gate follows the supply
xhold_casc casc_a vdd cap_cmim w=36.46u l=36.46u $ 2 pF to vdd

* Hold the gates while leg A is on
* kick keeps them following the shared bias through the first sample, while the bias loop is still
* starting. HV gates on vdd.
xkick_inv_p kick_b kick vdd vdd sg13_hv_pmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum HV
xkick_inv_n kick_b kick vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum HV
xhold_nand_pa on_b1 core_on vdd vdd sg13_hv_pmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum HV
xhold_nand_pb on_b1 kick_b vdd vdd sg13_hv_pmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum HV
xhold_nand_na on_b1 core_on hold_mid vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series pair
xhold_nand_nb hold_mid kick_b vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series pair
xhold_inv_p on_d2 on_b1 vdd vdd sg13_hv_pmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum HV
xhold_inv_n on_d2 on_b1 vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum HV

* Delay the switch behind the gate hold
* Four HV inverters on vdd, so the switch closes two stages after the hold has opened.
xdelay1_p on_c1 core_on vdd vdd sg13_hv_pmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum HV
xdelay1_n on_c1 core_on vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum HV
xdelay2_p on_c2 on_c1 vdd vdd sg13_hv_pmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum HV
xdelay2_n on_c2 on_c1 vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum HV
xdelay3_p on_c3 on_c2 vdd vdd sg13_hv_pmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum HV
xdelay3_n on_c3 on_c2 vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum HV
xdelay4_p on_late on_c3 vdd vdd sg13_hv_pmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum HV
xdelay4_n on_late on_c3 vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum HV

* Leg B source, 1 unit
xsource_b source_b pbias vdd vdd sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 1 unit, 125 nA
xcasc_b feed_b pcasc source_b vdd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit cascode
xswitch_b feed_b en core_b vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ thin oxide: an HV device starves leg B at ss, 0 C and 1.08 V

* Core diodes
* Twelve equal units, 4 for leg A and 8 for leg B, so W_B = 2 W_A and the density ratio is 16.
* Instances alternate A and B in the order of a common-centroid row (B A B B A B B A B B A B).
xunit_b0 core_b core_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ short channel, its higher threshold keeps VGS_B near 6 UT at fast_hot
xunit_a0 core_a core_a vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ VGS_A about 0.36 V at 1.0 uA
xunit_b1 core_b core_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit
xunit_b2 core_b core_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit
xunit_a1 core_a core_a vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit
xunit_b3 core_b core_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit
xunit_b4 core_b core_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit
xunit_a2 core_a core_a vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit
xunit_b5 core_b core_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit
xunit_b6 core_b core_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit
xunit_a3 core_a core_a vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit
xunit_b7 core_b core_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit
.ends sparo_core
