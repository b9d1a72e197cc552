* Sparo bias
.subckt sparo_bias vdd vss en kick pbias pcasc

* Loop, PMOS units
xsource_a source_a pbias vdd vdd sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ full unit, half units settled too slowly on the loaded pbias
xcasc_a pbias pcasc source_a vdd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit cascode
xsource_b source_b pbias vdd vdd sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit
xcasc_b gate_hv pcasc source_b vdd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit cascode

* Threshold difference
* The HV diode sits in subthreshold and the two narrow LV devices in saturation share its gate voltage,
* so the current is set where VGS of the HV device equals the sum of the two LV VGS.
xdiode_hv gate_hv gate_hv vss vss sg13_hv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ subthreshold at 125 nA
xupper upper_drain gate_hv tail vss sg13_lv_nmos w=0.3u l=5.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ narrow and long for strong inversion, L sets 125 nA
xlower tail tail vss vss sg13_lv_nmos w=0.3u l=5.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same as upper
xupper_casc pbias gate_hv upper_drain vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ weak inversion, low VGS leaves upper saturated

* Cascode gate
xcasc_diode pcasc pcasc vdd vdd sg13_lv_pmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ leaves about 0.1 V across each unit source at tt
xcasc_sink pcasc tail vss vss sg13_lv_nmos w=0.3u l=26u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ long, about 40 nA

* Start-up
* The start-up PMOS devices see the whole supply while gate_hv is low and only pbias - gate_hv once the
* loop runs (0.1 V at tt, 0.27 V at fast_hot), so the branch turns itself off while kick is still high.
xstart_bias start gate_hv pbias vdd sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ LV threshold reaches pbias low enough at slow_cold
xstart_casc start gate_hv pcasc vdd sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same as xstart_bias
xstart_switch start kick vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ kick swings to vdd

* Power-down
xinv_p en_b en vdd vdd sg13_hv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xinv_n en_b en vss vss sg13_hv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xoff_pbias pbias en vdd vdd sg13_hv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xoff_pcasc pcasc en vdd vdd sg13_hv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xoff_gate gate_hv en_b vss vss sg13_hv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xoff_tail tail en_b vss vss sg13_hv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends sparo_bias
