* Sparo power-up with enable tied high
.include ../spice/sparo.spice
.include drive.spice

* Supply ramp from 0 V with en tied to the supply
* The bench's own enable source is cut off, and en follows vdd through 1 kohm.
* ready rises 50 to 56 us into the run, and the run stops past the hold end of frame 6.
.param tramp=10u
.param tstop=142u
vsupply vdd 0 pwl(0 0 1u 0 {1u+tramp} {vdd})
.param en_resistance=1e12
rtie vdd en 1k

.ic v(vref)=0 v(xdut.vdd_gated)=0

.csparam tstop={tstop}
.csparam vhalf={vdd/2}

.control
set num_threads=1
save v(vref) v(ready) v(xdut.ph) v(xdut.bias_ok)
tran 10n $&tstop uic

* Bias and ready
let t_bias = -1
let t_ready = -1
meas tran t_bias when v(xdut.bias_ok)=$&vhalf rise=1
meas tran t_ready when v(ready)=$&vhalf rise=1
let bias_us = t_bias*1e6
let ready_us = t_ready*1e6
print bias_us ready_us

* First hold end after ready, and the last two of the run
meas tran t_after when v(xdut.ph)=$&vhalf fall=1 from=$&t_ready
meas tran vref_after find v(vref) at=$&t_after
meas tran t_last when v(xdut.ph)=$&vhalf fall=last
let t_last_before = t_last - 1u
meas tran t_prior when v(xdut.ph)=$&vhalf fall=last to=$&t_last_before
meas tran vref_last find v(vref) at=$&t_last
meas tran vref_prior find v(vref) at=$&t_prior
let powerup_step_uv = 1e6*abs(vref_last - vref_prior)
print powerup_step_uv

* Error at ready against the settled value
* A step of 100 uV is a twentieth of the 2 mV that the 0.5 % limit allows.
if powerup_step_uv <= 100 and vref_last > 0.1 and t_ready > t_bias
  let powerup_ready_error_pct = 100*abs(vref_after - vref_last)/vref_last
  let powerup_vref_mv = 1000*vref_last
  print powerup_vref_mv
  print powerup_ready_error_pct
else
  echo "no power-up figure: Vref has not settled, is dead, or ready rose before the bias ran"
end
.endc
.end
