* Sparo core
.subckt sparo_core vdd vss en core_on pbias pcasc core_a core_b

* Leg A source, 8 units
xsource_a source_a pbias vdd vdd sg13_lv_pmos w=8u l=4u ng=8 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ 8 units, 1.0 uA
xcasc_a feed_a pcasc source_a vdd sg13_lv_pmos w=8u l=1u ng=8 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ 8 unit cascodes

* Leg A switch
* A minimum switch is placed in series with the cascode drain, where it only steers the current, so
* its small charge is all that reaches core_a when core_on rises.
xswitch_a feed_a core_on core_a vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small charge, on-resistance is irrelevant

* Leg B source, 1 unit
xsource_b source_b pbias vdd vdd sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 1 unit, 125 nA
xcasc_b feed_b pcasc source_b vdd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit cascode
xswitch_b feed_b en core_b vss sg13_hv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ opens leg B in power-down

* Core diodes
* Twelve equal units, 4 for leg A and 8 for leg B, so W_B = 2 W_A and the density ratio is 16.
* Instances alternate A and B in the order of a common-centroid row (B A B B A B B A B B A B).
xunit_b0 core_b core_b vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ weak inversion, with VGS_B above 4 UT at 70 C
xunit_a0 core_a core_a vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ VGS_A 0.248 V at 1.0 uA
xunit_b1 core_b core_b vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit
xunit_b2 core_b core_b vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit
xunit_a1 core_a core_a vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit
xunit_b3 core_b core_b vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit
xunit_b4 core_b core_b vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit
xunit_a2 core_a core_a vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit
xunit_b5 core_b core_b vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit
xunit_b6 core_b core_b vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit
xunit_a3 core_a core_a vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit
xunit_b7 core_b core_b vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit
.ends sparo_core
