* Sparo active supply current
.include ../spice/sparo.spice
.include ../spice/sparo_seq_gates.spice

.include drive.spice
.include adc.spice
.include adc_host.spice

vsupply vdd 0 {vdd}

* Gate-level sequencer
* It runs beside the d_cosim model on the same clock and reset, on vdd_gated, so that the logic's
* current is drawn from vdd through the header. Its outputs drive nothing.
xsequencer_gates xdut.vdd_gated 0 xdut.reset_n xdut.clk_buf seq_kick seq_boost seq_core_on
+ seq_sample seq_hold seq_ready sparo_seq_gates

* ADC load in frame 6
* The host loads the ADC in frames 6 and 8, and the mean is taken over frames 5 and 6. The run stops
* 129 us after enable, past the end of frame 6 even at the latest start of frame 0.
.param tstop=130u
xhost ready xdut.hold xdut.core_on xdut.sample adc_connect adc_reset adc_host
xadc vref adc_connect adc_reset 0 adc_sampler

.ic v(vref)=0.4 v(xdut.vdd_gated)=0

.csparam tstop={tstop}
.csparam vhalf={vdd/2}

.control
set num_threads=1
save v(ready) v(adc_connect) i(vsupply)
tran 5n $&tstop uic

* Mean over the ADC period of frames 5 and 6, with its load
let ready_rise = -1
let t_connect = -1
meas tran ready_rise when v(ready)=$&vhalf rise=1
meas tran t_connect when v(adc_connect)=$&vhalf rise=1
let t_from = ready_rise + 48u + 0.25u
let t_to = t_from + 32u
let load_in_period = 0
if t_connect > t_from and t_connect < t_to
  let load_in_period = 1
end
print load_in_period
if load_in_period > 0
  meas tran idd_mean avg i(vsupply) from=$&t_from to=$&t_to
  let idd_active_ua = -1e6*idd_mean
  print idd_active_ua
else
  echo "no active current figure: the ADC load missed its period"
end
.endc
.end
