* Devices below the smallest L or W of their model
.subckt sizes_too_small vdd vss a b
xshort a b vss vss sg13_lv_nmos w=1u l=120n
xnarrow a b vdd vdd sg13_lv_pmos w=0.14u l=1u
xnarrow_fingers a b vdd vdd sg13_lv_pmos w=0.28u l=1u ng=2
xhv_short a b vss vss sg13_hv_nmos w=1u l=0.42u
xhv_pmos_short_enough a b vdd vdd sg13_hv_pmos w=1u l=0.42u
xhv_narrow a b vdd vdd sg13_hv_pmos w=0.29u l=1u
.ends
