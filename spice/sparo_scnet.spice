* Sparo capacitor network
.subckt sparo_scnet vss core_a core_b x out vref p1 p1e p1eb p2 ph
+ ptat_sel2 ptat_sel1 ptat_sel0 ctat_sel2 ctat_sel1 ctat_sel0
+ value_sel5 value_sel4 value_sel3 value_sel2 value_sel1 value_sel0
+ ptat_selb2 ptat_selb1 ptat_selb0 ctat_selb2 ctat_selb1 ctat_selb0
+ value_selb5 value_selb4 value_selb3 value_selb2 value_selb1 value_selb0

* Every array capacitor is a number of unit cells Cu, a 1.145 um by 1.14 um cap_cmim of about 2.14 fF
* (a 1.14 um square falls 0.0004 um2 short of the kit's least MIM area),
* so that the layout can place all three arrays in one common-centroid array.

* C1, PTAT array: 301 Cu fixed, then 10, 20 and 40 Cu
xc1_fixed x n1 cap_cmim w=1.145u l=1.14u m=301 $ zero drift at mid codes at tt
xc1_bit0 x n1_b0 cap_cmim w=1.145u l=1.14u m=10 $ about 16 uV/K a step
xc1_bit1 x n1_b1 cap_cmim w=1.145u l=1.14u m=20
xc1_bit2 x n1_b2 cap_cmim w=1.145u l=1.14u m=40

* C2, CTAT array: 56 Cu fixed, then 3, 6 and 12 Cu
xc2_fixed x n2 cap_cmim w=1.145u l=1.14u m=56 $ zero drift at mid codes at tt
xc2_bit0 x n2_b0 cap_cmim w=1.145u l=1.14u m=3 $ about 16 uV/K a step
xc2_bit1 x n2_b1 cap_cmim w=1.145u l=1.14u m=6
xc2_bit2 x n2_b2 cap_cmim w=1.145u l=1.14u m=12

* C3, value array: 114 Cu fixed, then 1 to 32 Cu
xc3_fixed x n3 cap_cmim w=1.145u l=1.14u m=114 $ 244 fF, 400 mV at mid codes at tt
xc3_bit0 x n3_b0 cap_cmim w=1.145u l=1.14u m=1 $ 0.64 % of Vref
xc3_bit1 x n3_b1 cap_cmim w=1.145u l=1.14u m=2
xc3_bit2 x n3_b2 cap_cmim w=1.145u l=1.14u m=4
xc3_bit3 x n3_b3 cap_cmim w=1.145u l=1.14u m=8
xc3_bit4 x n3_b4 cap_cmim w=1.145u l=1.14u m=16
xc3_bit5 x n3_b5 cap_cmim w=1.145u l=1.14u m=32

* Code switches on the bottom plates
xsw_c1_b0 n1_b0 ptat_sel0 n1 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 2 series switches still settle in ns
xsw_c1_b1 n1_b1 ptat_sel1 n1 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same as bit 0
xsw_c1_b2 n1_b2 ptat_sel2 n1 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same as bit 0
xsw_c2_b0 n2_b0 ctat_sel0 n2 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small caps, small switch
xsw_c2_b1 n2_b1 ctat_sel1 n2 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same as bit 0
xsw_c2_b2 n2_b2 ctat_sel2 n2 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same as bit 0
xsw_c3_b0 n3_b0 value_sel0 n3 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small caps, small switch
xsw_c3_b1 n3_b1 value_sel1 n3 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same as bit 0
xsw_c3_b2 n3_b2 value_sel2 n3 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same as bit 0
xsw_c3_b3 n3_b3 value_sel3 n3 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same as bit 0
xsw_c3_b4 n3_b4 value_sel4 n3 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ larger bits, wider switch
xsw_c3_b5 n3_b5 value_sel5 n3 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ same as bit 4

* Ground the bottom plates of the bits that are off
* A floating bottom plate drifts with junction leakage when hot and moves X through its capacitor.
* Each one is tied to vss while its bit is off, so the off bits only add a fixed load to X.
xtie_c1_b0 n1_b0 ptat_selb0 vss vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, long enough to leak little from n1
xtie_c1_b1 n1_b1 ptat_selb1 vss vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same as bit 0
xtie_c1_b2 n1_b2 ptat_selb2 vss vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same as bit 0
xtie_c2_b0 n2_b0 ctat_selb0 vss vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same as C1
xtie_c2_b1 n2_b1 ctat_selb1 vss vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same as C1
xtie_c2_b2 n2_b2 ctat_selb2 vss vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same as C1
xtie_c3_b0 n3_b0 value_selb0 vss vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same as C1
xtie_c3_b1 n3_b1 value_selb1 vss vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same as C1
xtie_c3_b2 n3_b2 value_selb2 vss vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same as C1
xtie_c3_b3 n3_b3 value_selb3 vss vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same as C1
xtie_c3_b4 n3_b4 value_selb4 vss vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same as C1
xtie_c3_b5 n3_b5 value_selb5 vss vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same as C1

* Sample phase: C1 and C2 on core A, C3 reset to ground
xsw_c1_a n1 p1 core_a vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 0.8 pF settles in a few ns
xsw_c2_a n2 p1 core_a vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ C2 is a quarter of C1
xsw_c3_reset n3 p1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ C3 reset, far from X

* Transfer and hold phases: C1 on core B, C2 to ground, C3 in feedback
xsw_c1_b n1 p2 core_b vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matches the p1 switch of C1
xsw_c2_gnd n2 p2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ matches the p1 switch of C2
xsw_c3_fb n3 p2 out vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ carries the frame's 132 fC

* Auto-zero at X, with its half-size dummy
* The X switch opens first (p1e), so only its own charge reaches X. Most of that charge flows to the
* OTA's output, which is the low-impedance side, so the dummy is sized for the part that reaches X
* rather than for half. A half-size dummy moved Vref by 1.2 %/V of supply at fast_hot. The switch's
* long channel keeps its leakage low at the hot corner.
xsw_az x p1e out vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ low leakage into X in the hold phase
xsw_az_dummy x p1eb x vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ about a fifth of the switch area, the share of its charge that reaches X

* Hold switch
xsw_hold out ph vref vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 30 pF charges through it, 2 kohm is enough

* Hold capacitor, six cells of 5 pF (Mim.g allows 5625 um2 a cell)
xc_hold0 vref vss cap_cmim w=57.682u l=57.682u $ 5 pF
xc_hold1 vref vss cap_cmim w=57.682u l=57.682u $ 5 pF
xc_hold2 vref vss cap_cmim w=57.682u l=57.682u $ 5 pF
xc_hold3 vref vss cap_cmim w=57.682u l=57.682u $ 5 pF
xc_hold4 vref vss cap_cmim w=57.682u l=57.682u $ 5 pF
xc_hold5 vref vss cap_cmim w=57.682u l=57.682u $ 5 pF

.ends sparo_scnet
