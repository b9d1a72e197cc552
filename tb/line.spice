* Sparo line regulation
.include ../spice/sparo.spice

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.param vdrive=1.2
.include drive.spice

* Supply ramp
* The circuit wakes at 1.08 V and is read at the end of frame 3. The supply then ramps to 1.32 V
* inside the hold phase of frame 4, and is read again at the end of frame 6, after two whole frames
* at the high supply.
.param tcycle0=3.5u
.param vlow=1.08
.param vhigh=1.32
.param tramp={tcycle0+68u}
.param tstop={tcycle0+112u}
vsupply vdd 0 pwl(0 {vlow} {tramp} {vlow} {tramp+6u} {vhigh})

.options method=gear reltol=1e-4
* Start the hold near its final value, so frame 2 is settled
.ic v(vref)=0.4 v(xdut.vdd_gated)=0

.csparam tstop={tstop}
.csparam vhalf={vlow/2}
.csparam vspan={vhigh-vlow}

.control
set num_threads=1
save v(vref) v(xdut.ph)
tran 5n $&tstop uic

* Hold ends at both supplies
meas tran vref_low find v(vref) when v(xdut.ph)=$&vhalf fall=4
meas tran vref_high find v(vref) when v(xdut.ph)=$&vhalf fall=7

let line_pct_per_v = 100*abs(vref_high - vref_low)/(vspan*vref_low)
let vref_low_mv = 1000*vref_low
let vref_high_mv = 1000*vref_high
print vref_low_mv
print vref_high_mv
print line_pct_per_v
.endc
.end
