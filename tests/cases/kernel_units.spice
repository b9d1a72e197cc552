* sparo_kernel, extracted by Magic
.subckt sparo_kernel x n1 n2 vss
X0 x n1 cap_cmim l=1.14u w=1.145u
X1 n1 vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X2 x n1 cap_cmim l=1.14u w=1.145u
X3 x n2 cap_cmim l=1.14u w=1.145u
X4 x n1 cap_cmim l=1.14u w=1.145u
X5 vss x cap_cmim l=1.14u w=1.145u
C0 x vss 1.5e-15
.ends
