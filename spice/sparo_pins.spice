* Sparo pins, header and rail-good reset
.subckt sparo_pins vdd vdd_gated vss en clk ptat_code2 ptat_code1 ptat_code0 ctat_code2 ctat_code1 ctat_code0
+ value_code5 value_code4 value_code3 value_code2 value_code1 value_code0 en_hv clk_buf reset_n
+ seq_kick seq_boost seq_core_on seq_sample seq_hold seq_ready kick boost core_on sample hold ready
+ ptat_sel2 ptat_sel1 ptat_sel0 ctat_sel2 ctat_sel1 ctat_sel0
+ value_sel5 value_sel4 value_sel3 value_sel2 value_sel1 value_sel0 p1 p1e p2 ph leg_on
+ ptat_selb2 ptat_selb1 ptat_selb0 ctat_selb2 ctat_selb1 ctat_selb0
+ value_selb5 value_selb4 value_selb3 value_selb2 value_selb1 value_selb0 bias_ok

* Buffer en on vdd
xen_n_n en_n en vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ pulls the header gate down in a few ns
xen_n_p en_n en vdd vdd sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the header and clamp gates
xen_hv_n en_hv en_n vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ enable gates of bias, core and OTA
xen_hv_p en_hv en_n vdd vdd sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ enable gates of bias, core and OTA

* Switch the logic rail
* The discharge device grounds vdd_gated in power-down, so the rail and every LV gate on it sit at a
* known 0 V and the header leakage has a path that bypasses the rail-good sensor.
xheader vdd_gated en_n vdd vdd sg13_hv_pmos w=20u l=0.45u ng=10 ad=6.8p as=6.8p pd=40.68u ps=40.68u $ wide for a stiff logic rail, HV for low leakage
xrail_clear vdd_gated en_n vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ only drains the rail, no speed needed
xrail_decap vdd_gated vss cap_cmim w=25.77u l=25.77u $ 1 pF holds the rail through clock edges

* Sense the logic rail
* The sensor trips only once the rail is close to vdd less a PMOS threshold. The slow pull-up
* behind it then waits about 0.1 us at tt before reset_n may rise, long after the rail has passed 90 %.
xrail_low_p rail_low vdd_gated vdd vdd sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ strong, sets a high trip point
xrail_low_n rail_low vdd_gated vss vss sg13_hv_nmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak against the PMOS
xrail_good_p rail_good rail_low vdd vdd sg13_hv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 0.4 uA sets the reset delay
xrail_good_n rail_good rail_low vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ fast reset of the delay
xrail_good_c rail_good vss cap_cmim w=5.7u l=5.7u $ 50 fF for the delay

* Release reset_n from en, rail_good and bias_ok
* bias_ok holds the sequencer in reset until the bias loop runs, so a slow supply ramp with en tied
* high cannot start the frame and raise ready while the analog blocks are still dead.
xreset_nand_na reset_nand en_hv reset_mid vss sg13_hv_nmos w=0.9u l=0.45u ad=0.306p as=0.306p pd=2.48u ps=2.48u $ series of three
xreset_nand_nb reset_mid rail_good reset_low vss sg13_hv_nmos w=0.9u l=0.45u ad=0.306p as=0.306p pd=2.48u ps=2.48u $ series of three
xreset_nand_nc reset_low bias_ok vss vss sg13_hv_nmos w=0.9u l=0.45u ad=0.306p as=0.306p pd=2.48u ps=2.48u $ series of three
xreset_nand_pa reset_nand en_hv vdd vdd sg13_hv_pmos w=0.6u l=0.45u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ logic default
xreset_nand_pb reset_nand rail_good vdd vdd sg13_hv_pmos w=0.6u l=0.45u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ logic default
xreset_nand_pc reset_nand bias_ok vdd vdd sg13_hv_pmos w=0.6u l=0.45u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ logic default
xreset_n_n reset_n reset_nand vss vss sg13_hv_nmos w=0.5u l=0.45u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ a few flop reset pins plus wire
xreset_n_p reset_n reset_nand vdd vdd sg13_hv_pmos w=1u l=0.45u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ a few flop reset pins plus wire

* Clamp the switch gates, boost and ready in power-down
* boost also drives an inverter on vdd inside the OTA, which would draw crowbar current from a
* floating input.
xclamp_p1 p1 en_n vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ holds an unpowered node, no fight
xclamp_p1e p1e en_n vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same as p1
xclamp_p2 p2 en_n vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same as p1
xclamp_ph ph en_n vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same as p1
xclamp_leg_on leg_on en_n vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same as p1
xclamp_boost boost en_n vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same as p1
xclamp_ready ready en_n vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same as p1

* Buffer the clock
* Long channels in the input stage limit the crowbar current while the 1 kohm source slews the pin.
xclk_in_n clk_n clk vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ slow pin edge, small crowbar
xclk_in_p clk_n clk vdd_gated vdd_gated sg13_lv_pmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ slow pin edge, small crowbar
xclk_out_n clk_buf clk_n vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ clock pins of the sequencer flops
xclk_out_p clk_buf clk_n vdd_gated vdd_gated sg13_lv_pmos w=0.6u l=0.5u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ clock pins of the sequencer flops

* Buffer the PTAT code
xptat2_in_n ptat_selb2 ptat_code2 vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static pin, minimum size
xptat2_in_p ptat_selb2 ptat_code2 vdd_gated vdd_gated sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static pin, minimum size
xptat2_out_n ptat_sel2 ptat_selb2 vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ one code switch gate
xptat2_out_p ptat_sel2 ptat_selb2 vdd_gated vdd_gated sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one code switch gate
xptat1_in_n ptat_selb1 ptat_code1 vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static pin, minimum size
xptat1_in_p ptat_selb1 ptat_code1 vdd_gated vdd_gated sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static pin, minimum size
xptat1_out_n ptat_sel1 ptat_selb1 vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ one code switch gate
xptat1_out_p ptat_sel1 ptat_selb1 vdd_gated vdd_gated sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one code switch gate
xptat0_in_n ptat_selb0 ptat_code0 vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static pin, minimum size
xptat0_in_p ptat_selb0 ptat_code0 vdd_gated vdd_gated sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static pin, minimum size
xptat0_out_n ptat_sel0 ptat_selb0 vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ one code switch gate
xptat0_out_p ptat_sel0 ptat_selb0 vdd_gated vdd_gated sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one code switch gate

* Buffer the CTAT code
xctat2_in_n ctat_selb2 ctat_code2 vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static pin, minimum size
xctat2_in_p ctat_selb2 ctat_code2 vdd_gated vdd_gated sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static pin, minimum size
xctat2_out_n ctat_sel2 ctat_selb2 vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ one code switch gate
xctat2_out_p ctat_sel2 ctat_selb2 vdd_gated vdd_gated sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one code switch gate
xctat1_in_n ctat_selb1 ctat_code1 vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static pin, minimum size
xctat1_in_p ctat_selb1 ctat_code1 vdd_gated vdd_gated sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static pin, minimum size
xctat1_out_n ctat_sel1 ctat_selb1 vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ one code switch gate
xctat1_out_p ctat_sel1 ctat_selb1 vdd_gated vdd_gated sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one code switch gate
xctat0_in_n ctat_selb0 ctat_code0 vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static pin, minimum size
xctat0_in_p ctat_selb0 ctat_code0 vdd_gated vdd_gated sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static pin, minimum size
xctat0_out_n ctat_sel0 ctat_selb0 vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ one code switch gate
xctat0_out_p ctat_sel0 ctat_selb0 vdd_gated vdd_gated sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one code switch gate

* Buffer the value code
xvalue5_in_n value_selb5 value_code5 vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static pin, minimum size
xvalue5_in_p value_selb5 value_code5 vdd_gated vdd_gated sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static pin, minimum size
xvalue5_out_n value_sel5 value_selb5 vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ one code switch gate
xvalue5_out_p value_sel5 value_selb5 vdd_gated vdd_gated sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one code switch gate
xvalue4_in_n value_selb4 value_code4 vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static pin, minimum size
xvalue4_in_p value_selb4 value_code4 vdd_gated vdd_gated sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static pin, minimum size
xvalue4_out_n value_sel4 value_selb4 vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ one code switch gate
xvalue4_out_p value_sel4 value_selb4 vdd_gated vdd_gated sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one code switch gate
xvalue3_in_n value_selb3 value_code3 vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static pin, minimum size
xvalue3_in_p value_selb3 value_code3 vdd_gated vdd_gated sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static pin, minimum size
xvalue3_out_n value_sel3 value_selb3 vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ one code switch gate
xvalue3_out_p value_sel3 value_selb3 vdd_gated vdd_gated sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one code switch gate
xvalue2_in_n value_selb2 value_code2 vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static pin, minimum size
xvalue2_in_p value_selb2 value_code2 vdd_gated vdd_gated sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static pin, minimum size
xvalue2_out_n value_sel2 value_selb2 vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ one code switch gate
xvalue2_out_p value_sel2 value_selb2 vdd_gated vdd_gated sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one code switch gate
xvalue1_in_n value_selb1 value_code1 vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static pin, minimum size
xvalue1_in_p value_selb1 value_code1 vdd_gated vdd_gated sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static pin, minimum size
xvalue1_out_n value_sel1 value_selb1 vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ one code switch gate
xvalue1_out_p value_sel1 value_selb1 vdd_gated vdd_gated sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one code switch gate
xvalue0_in_n value_selb0 value_code0 vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static pin, minimum size
xvalue0_in_p value_selb0 value_code0 vdd_gated vdd_gated sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static pin, minimum size
xvalue0_out_n value_sel0 value_selb0 vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ one code switch gate
xvalue0_out_p value_sel0 value_selb0 vdd_gated vdd_gated sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one code switch gate

* Drive the sequencer outputs onto vdd_gated
xkick_in_n kick_n seq_kick vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ few edges a frame, minimum size
xkick_in_p kick_n seq_kick vdd_gated vdd_gated sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ few edges a frame, minimum size
* kick is also held high while the sequencer is in reset, so the held gates of leg A and of the OTA
* follow the shared bias as it starts. It drops for the cycles of the reset synchroniser after the
* release, when the bias has already settled, and rises again for cycles 0 to 3 of frame 0.
xkick_out_na kick kick_n kick_mid vss sg13_lv_nmos w=0.6u l=0.5u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ series pair, a few gates plus wire
xkick_out_nb kick_mid reset_n vss vss sg13_lv_nmos w=0.6u l=0.5u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ series pair
xkick_out_pa kick kick_n vdd_gated vdd_gated sg13_lv_pmos w=0.6u l=0.5u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ a few gates plus wire
xkick_out_pb kick reset_n vdd_gated vdd_gated sg13_lv_pmos w=0.6u l=0.5u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ a few gates plus wire
xboost_in_n boost_n seq_boost vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ few edges a frame, minimum size
xboost_in_p boost_n seq_boost vdd_gated vdd_gated sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ few edges a frame, minimum size
xboost_out_n boost boost_n vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ a few gates plus wire
xboost_out_p boost boost_n vdd_gated vdd_gated sg13_lv_pmos w=0.6u l=0.5u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ a few gates plus wire
xcore_on_in_n core_on_n seq_core_on vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ few edges a frame, minimum size
xcore_on_in_p core_on_n seq_core_on vdd_gated vdd_gated sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ few edges a frame, minimum size
xcore_on_out_n core_on core_on_n vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ a few gates plus wire
xcore_on_out_p core_on core_on_n vdd_gated vdd_gated sg13_lv_pmos w=0.6u l=0.5u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ a few gates plus wire
xsample_in_n sample_n seq_sample vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ few edges a frame, minimum size
xsample_in_p sample_n seq_sample vdd_gated vdd_gated sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ few edges a frame, minimum size
xsample_out_n sample sample_n vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ a few gates plus wire
xsample_out_p sample sample_n vdd_gated vdd_gated sg13_lv_pmos w=0.6u l=0.5u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ a few gates plus wire
xhold_in_n hold_n seq_hold vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ few edges a frame, minimum size
xhold_in_p hold_n seq_hold vdd_gated vdd_gated sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ few edges a frame, minimum size
xhold_out_n hold hold_n vss vss sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ a few gates plus wire
xhold_out_p hold hold_n vdd_gated vdd_gated sg13_lv_pmos w=0.6u l=0.5u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ a few gates plus wire
xready_in_n ready_n seq_ready vss vss sg13_lv_nmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ one edge after wake-up, minimum size
xready_in_p ready_n seq_ready vdd_gated vdd_gated sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ one edge after wake-up, minimum size
xready_out_n ready ready_n vss vss sg13_lv_nmos w=0.6u l=0.5u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ output pin, longer wire
xready_out_p ready ready_n vdd_gated vdd_gated sg13_lv_pmos w=1.2u l=0.5u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ output pin, longer wire

* Estimated wire loads
xwire_en_hv en_hv vss cap_cmim w=3.6u l=3.6u $ about 20 fF to bias, core and OTA
xwire_reset_n reset_n vss cap_cmim w=2.5u l=2.5u $ about 10 fF to the sequencer
xwire_clk_buf clk_buf vss cap_cmim w=2.5u l=2.5u $ about 10 fF to the sequencer
xwire_kick kick vss cap_cmim w=2.5u l=2.5u $ about 10 fF to the bias
xwire_boost boost vss cap_cmim w=2.5u l=2.5u $ about 10 fF to the OTA
xwire_ready ready vss cap_cmim w=3.6u l=3.6u $ about 20 fF to the pin
.ends sparo_pins
