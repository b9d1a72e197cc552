* Sparo power-down current
.include ../spice/sparo.spice
.include ../spice/sparo_seq_gates.spice

.include drive.spice

vsupply vdd 0 {vdd}

* Enable low and clock stopped for the whole run
.param ten=1
.param clock_on=0

* Gate-level sequencer behind the header
xsequencer_gates xdut.vdd_gated 0 xdut.reset_n xdut.clk_buf seq_kick seq_boost seq_core_on
+ seq_sample seq_hold seq_ready sparo_seq_gates

.options method=gear reltol=1e-4

.control
set num_threads=1
save i(vsupply)
tran 10n 40u uic
meas tran idd_mean avg i(vsupply) from=20u to=40u
let idd_pd_na = -1e9*idd_mean
print idd_pd_na
.endc
.end
