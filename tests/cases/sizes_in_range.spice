* Sizes in range, at the limits of each model
.subckt sizes_in_range vdd vss a b
xlv_n_short a b vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.96u ps=0.96u
xlv_n_long a b vss vss sg13_lv_nmos w=10u l=10u $ l=26u in a comment is ignored
xlv_p_fingers a b vdd vdd sg13_lv_pmos w=40u l=500n ng=4 ; w=50u here is a comment too
xlv_p_split a b vdd vdd
+ sg13_lv_pmos
+ W = 1e-6 L = 4u
xhv_n_short a b vss vss sg13_hv_nmos w=300n l=0.45u
* xhv_n_commented a b vss vss sg13_hv_nmos w=1u l=0.2u
xhv_p_short a b vdd vdd sg13_hv_pmos w=0.3u l=0.4um
.ends
