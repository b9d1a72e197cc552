* Sparo kernel: core, capacitor network and OTA
.include sparo_core.spice
.include sparo_scnet.spice
.include sparo_ota.spice

.subckt sparo_kernel vdd vss en kick leg_on boost obias ocasc pbias pcasc p1 p1e p1eb p2 ph
+ ptat_sel2 ptat_sel1 ptat_sel0 ctat_sel2 ctat_sel1 ctat_sel0
+ value_sel5 value_sel4 value_sel3 value_sel2 value_sel1 value_sel0
+ ptat_selb2 ptat_selb1 ptat_selb0 ctat_selb2 ctat_selb1 ctat_selb0
+ value_selb5 value_selb4 value_selb3 value_selb2 value_selb1 value_selb0
+ core_a core_b x out vref
xcore vdd vss en kick leg_on pbias pcasc core_a core_b sparo_core
xota vdd vss en boost obias ocasc x out sparo_ota
xscnet vss core_a core_b x out vref p1 p1e p1eb p2 ph
+ ptat_sel2 ptat_sel1 ptat_sel0 ctat_sel2 ctat_sel1 ctat_sel0
+ value_sel5 value_sel4 value_sel3 value_sel2 value_sel1 value_sel0
+ ptat_selb2 ptat_selb1 ptat_selb0 ctat_selb2 ctat_selb1 ctat_selb0
+ value_selb5 value_selb4 value_selb3 value_selb2 value_selb1 value_selb0 sparo_scnet
.ends sparo_kernel
