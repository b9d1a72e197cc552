* Sparo line regulation
.include ../spice/sparo.spice
.include drive.spice

* Supply ramp
* The circuit wakes at 1.08 V. The supply ramps to 1.32 V in 6 us at tramp, after the hold end of
* frame 4 even at the latest start, and each supply is read at the last hold end before the ramp
* and at the last hold end of the run. The run ends five hold ends after the ramp or more.
.param vlow=1.08
.param vhigh=1.32
.param tramp=100u
.param tstop=184u
vsupply vdd 0 pwl(0 {vlow} {tramp} {vlow} {tramp+6u} {vhigh})

.ic v(vref)=0.4 v(xdut.vdd_gated)=0

.csparam tstop={tstop}
.csparam tramp={tramp}
.csparam tramp_end={tramp+6u}
.csparam vhalf={vlow/2}
.csparam vspan={vhigh-vlow}

.control
set num_threads=1
save v(vref) v(xdut.ph)
tran 10n $&tstop uic

* Read the last two hold ends before the ramp
meas tran t_low when v(xdut.ph)=$&vhalf fall=last to=$&tramp
let t_low_before = t_low - 1u
meas tran t_low_prior when v(xdut.ph)=$&vhalf fall=last to=$&t_low_before
meas tran vref_low find v(vref) at=$&t_low
meas tran vref_low_prior find v(vref) at=$&t_low_prior

* Read the last two hold ends of the run
meas tran t_high when v(xdut.ph)=$&vhalf fall=last
let t_high_before = t_high - 1u
meas tran t_high_prior when v(xdut.ph)=$&vhalf fall=last to=$&t_high_before
meas tran vref_high find v(vref) at=$&t_high
meas tran vref_high_prior find v(vref) at=$&t_high_prior

* Steps and the figure
* The high supply counts only when a whole frame lies between the ramp and the first reading. A
* step of 50 uV moves the figure by at most 0.05 %/V.
let low_step_uv = 1e6*abs(vref_low - vref_low_prior)
let high_step_uv = 1e6*abs(vref_high - vref_high_prior)
let high_wait_us = (t_high_prior - tramp_end)*1e6
print low_step_uv high_step_uv high_wait_us
if low_step_uv <= 50 and high_step_uv <= 50 and high_wait_us >= 16
  let vref_low_mv = 1000*vref_low
  let vref_high_mv = 1000*vref_high
  let line_pct_per_v = 100*abs(vref_high - vref_low)/(vspan*vref_low)
  print vref_low_mv vref_high_mv
  print line_pct_per_v
else
  echo "no line regulation figure: a reading has not settled, or the ramp is too close"
end
.endc
.end
