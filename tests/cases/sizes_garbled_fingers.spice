* A finger count that is not a whole number
.subckt sizes_garbled_fingers vss a b
xunit a b vss vss sg13_lv_nmos w=3u l=1u ng=1.5
.ends
