* A device with no length
.subckt sizes_missing_l vss a b
xunit a b vss vss sg13_hv_nmos w=1u
.ends
