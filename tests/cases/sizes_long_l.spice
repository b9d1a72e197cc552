* One device longer than 10 um, its length on a continuation line
.subckt sizes_long_l vdd vss a b
xunit a b vss vss sg13_lv_nmos w=1u l=4u
xlong a b vss vss sg13_lv_nmos w=0.3u
+ l=10.5u
.ends
