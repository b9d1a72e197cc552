* Sparo active supply current
.include ../spice/sparo.spice
.include ../spice/sparo_seq_gates.spice

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.param vdrive=1.2
.include drive.spice
.include adc.spice

vsupply vdd 0 {vdd}

* Gate-level sequencer
* It runs beside the d_cosim model on the same clock and reset, on vdd_gated, so that the logic's
* current is drawn from vdd through the header. Its outputs drive nothing.
xsequencer_gates xdut.vdd_gated 0 xdut.reset_n xdut.clk_buf seq_kick seq_boost seq_core_on
+ seq_sample seq_hold seq_ready sparo_seq_gates

* ADC load in cycle 15 of the first frame after ready
.param tcycle0=3.5u
.param tready={tcycle0+32u}
.param tload={tready+15.5u}
.param tstop={tready+32.5u}
vadc_connect adc_connect_drive 0 pwl(0 0 {tload} 0 {tload+5n} {vdrive} {tload+1u} {vdrive} {tload+1u+5n} 0)
radc_connect adc_connect_drive adc_connect 1k
vadc_reset adc_reset_drive 0 pwl(0 {vdrive} {tload-100n} {vdrive} {tload-95n} 0 {tload+1u+100n} 0
+ {tload+1u+105n} {vdrive})
radc_reset adc_reset_drive adc_reset 1k
xadc vref adc_connect adc_reset 0 adc_sampler

.options method=gear reltol=1e-4
.ic v(vref)=0.4 v(xdut.vdd_gated)=0

.csparam tstop={tstop}
.csparam tready={tready}
.csparam vhalf={vdd/2}

.control
set num_threads=1
save v(ready) i(vsupply)
tran 5n $&tstop uic

* Mean over one ADC period of 32 cycles from ready
meas tran ready_rise when v(ready)=$&vhalf rise=1
let t_from = ready_rise + 0.25u
let t_to = t_from + 32u
meas tran idd_mean avg i(vsupply) from=$&t_from to=$&t_to
let idd_active_ua = -1e6*idd_mean
print idd_active_ua
.endc
.end
