* A width given as an expression
.subckt sizes_garbled_expression vss a b
xunit a b vss vss sg13_lv_nmos w={2*wunit} l=1u
.ends
