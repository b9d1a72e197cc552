* One device wider than 10 um per finger
.subckt sizes_wide_finger vdd vss a b
xsplit a b vdd vdd sg13_lv_pmos w=40u l=1u ng=4
xwide a b vdd vdd sg13_lv_pmos w=21u l=1u ng=2
xsingle a b vss vss sg13_hv_nmos w=10.5u l=1u
.ends
