* Sparo top level
.include sparo_pins.spice
.include sparo_phases.spice
.include sparo_bias.spice
.include sparo_otabias.spice
.include sparo_kernel.spice

.subckt sparo vdd vss en clk ptat_code2 ptat_code1 ptat_code0 ctat_code2 ctat_code1 ctat_code0
+ value_code5 value_code4 value_code3 value_code2 value_code1 value_code0 vref ready

* Pins, header and sequencer drivers
xpins vdd vdd_gated vss en clk ptat_code2 ptat_code1 ptat_code0 ctat_code2 ctat_code1 ctat_code0
+ value_code5 value_code4 value_code3 value_code2 value_code1 value_code0 en_hv clk_buf reset_n
+ seq_kick seq_boost seq_core_on seq_sample seq_hold seq_ready kick boost core_on sample hold ready
+ ptat_sel2 ptat_sel1 ptat_sel0 ctat_sel2 ctat_sel1 ctat_sel0
+ value_sel5 value_sel4 value_sel3 value_sel2 value_sel1 value_sel0 p1 p1e p2 ph leg_on
+ ptat_selb2 ptat_selb1 ptat_selb0 ctat_selb2 ctat_selb1 ctat_selb0
+ value_selb5 value_selb4 value_selb3 value_selb2 value_selb1 value_selb0 bias_ok sparo_pins

* Phase generator
xphases vdd_gated vss sample hold core_on p1 p1b p1e p1eb p2 p2b ph phb leg_on sparo_phases

* Bias
xbias vdd vss en_hv pbias pcasc bias_ok sparo_bias
xotabias vdd vss en_hv obias ocasc sparo_otabias

* Core, capacitor network and OTA
xkernel vdd vss en_hv kick leg_on boost obias ocasc pbias pcasc p1 p1e p1eb p2 ph
+ ptat_sel2 ptat_sel1 ptat_sel0 ctat_sel2 ctat_sel1 ctat_sel0
+ value_sel5 value_sel4 value_sel3 value_sel2 value_sel1 value_sel0
+ ptat_selb2 ptat_selb1 ptat_selb0 ctat_selb2 ctat_selb1 ctat_selb0
+ value_selb5 value_selb4 value_selb3 value_selb2 value_selb1 value_selb0
+ core_a core_b x out vref sparo_kernel

* Wake-up sequencer
* Sequencer bridges use half of vdd as their threshold and drive full vdd, which the drivers in
* sparo_pins buffer onto vdd_gated. The d_cosim model draws no supply current, so the current benches
* add the gate-level netlist of the same logic on vdd_gated.
aseq_in [reset_n clk_buf] [reset_n_d clk_d] sparo_seq_in
aseq [reset_n_d clk_d] [kick_d boost_d core_on_d sample_d hold_d ready_d] sparo_seq_model
aseq_out [kick_d boost_d core_on_d sample_d hold_d ready_d]
+ [seq_kick seq_boost seq_core_on seq_sample seq_hold seq_ready] sparo_seq_out
.model sparo_seq_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model sparo_seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sparo_seq.vvp"]
.model sparo_seq_out dac_bridge out_low=0 out_high={vdd} t_rise=5n t_fall=5n
.ends sparo
