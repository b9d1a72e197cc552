* A length that is no number
.subckt sizes_garbled_number vss a b
xunit a b vss vss sg13_lv_nmos w=1u l=0.5.1u
.ends
