* Sparo whole-circuit wake-up and recovery
.include ../spice/sparo.spice

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.param vdrive=1.2
.include drive.spice
.include adc.spice

vsupply vdd 0 {vdd}

* Frame timing
* tcycle0 is the start of cycle 0 of frame 0, checked below through the cycle at which ready rises.
.param tcycle0=3.5u
.param tload1={tcycle0+63.5u}
.param tload2={tcycle0+95.5u}
.param tstop={tcycle0+129u}

* ADC load
* It connects for 1 us in cycle 15, just after a hold end, in every second frame counted from ready.
* ph is open then, and the sampler is reset to ground in between, so each connection takes the same
* share of the hold charge.
vadc_connect adc_connect_drive 0 pwl(0 0 {tload1} 0 {tload1+5n} {vdrive} {tload1+1u} {vdrive} {tload1+1u+5n} 0
+ {tload2} 0 {tload2+5n} {vdrive} {tload2+1u} {vdrive} {tload2+1u+5n} 0)
radc_connect adc_connect_drive adc_connect 1k
vadc_reset adc_reset_drive 0 pwl(0 {vdrive} {tload1-100n} {vdrive} {tload1-95n} 0 {tload1+1u+100n} 0
+ {tload1+1u+105n} {vdrive} {tload2-100n} {vdrive} {tload2-95n} 0 {tload2+1u+100n} 0 {tload2+1u+105n} {vdrive})
radc_reset adc_reset_drive adc_reset 1k
xadc vref adc_connect adc_reset 0 adc_sampler

.options method=gear reltol=1e-4
.ic v(vref)=0 v(xdut.vdd_gated)=0

.csparam tstop={tstop}
.csparam ten={ten}
.csparam tclk={tclk}
.csparam tcycle0={tcycle0}
.csparam tload1={tload1}
.csparam tload2={tload2}
.csparam vhalf={vdd/2}
.csparam vgood={0.9*vdd}

.control
set num_threads=1
save v(vref) v(ready) v(xdut.ph) v(xdut.p1e) v(xdut.vdd_gated) v(xdut.reset_n) v(xdut.core_a) v(xdut.x) v(xadc.sample)
tran 5n $&tstop uic

* Read every hold end
meas tran ph_fall1 when v(xdut.ph)=$&vhalf fall=1
meas tran ph_fall2 when v(xdut.ph)=$&vhalf fall=2
meas tran ph_fall3 when v(xdut.ph)=$&vhalf fall=3
meas tran ph_fall4 when v(xdut.ph)=$&vhalf fall=4
meas tran hold_end1 find v(vref) when v(xdut.ph)=$&vhalf fall=1
meas tran hold_end2 find v(vref) when v(xdut.ph)=$&vhalf fall=2
meas tran hold_end3 find v(vref) when v(xdut.ph)=$&vhalf fall=3
meas tran hold_end4 find v(vref) when v(xdut.ph)=$&vhalf fall=4
meas tran hold_end6 find v(vref) when v(xdut.ph)=$&vhalf fall=6
meas tran hold_end8 find v(vref) when v(xdut.ph)=$&vhalf fall=8
meas tran ready_rise when v(ready)=$&vhalf rise=1

* Rail and reset order
meas tran rail_good when v(xdut.vdd_gated)=$&vgood rise=1
meas tran reset_release when v(xdut.reset_n)=$&vhalf rise=1

* Settling of A and X over the last 100 ns of the sample in frame 3
* The window ends 10 ns before the clock edge that ends the sample. The edge itself disturbs A and X
* in the 25 ns before p1e opens, and that step is printed on its own.
let t_edge = tcycle0 + 50u
let t_late = t_edge - 10n
let t_early = t_edge - 110n
meas tran p1e_fall4 when v(xdut.p1e)=$&vhalf fall=4
let t_open = p1e_fall4 - 2n
meas tran core_a_late find v(xdut.core_a) at=$&t_late
meas tran core_a_early find v(xdut.core_a) at=$&t_early
meas tran core_a_open find v(xdut.core_a) at=$&t_open
meas tran x_late find v(xdut.x) at=$&t_late
meas tran x_early find v(xdut.x) at=$&t_early
meas tran x_open find v(xdut.x) at=$&t_open

* ADC captures at the end of each connection
let t_capture1 = tload1 + 1u
let t_capture2 = tload2 + 1u
let t_before1 = tload1 - 10n
let t_before2 = tload2 - 10n
meas tran adc_capture1 find v(xadc.sample) at=$&t_capture1
meas tran adc_capture2 find v(xadc.sample) at=$&t_capture2
meas tran vref_before1 find v(vref) at=$&t_before1
meas tran vref_before2 find v(vref) at=$&t_before2

* Value at mid codes
let vref_v = (hold_end3 + hold_end4)/2
let vref_mv = 1000*vref_v
print vref_mv

* Wake-up, the hold end after the last one outside the band
let band = 0.005*vref_v
let wake_end = ph_fall1
if abs(hold_end1 - vref_v) > band
  let wake_end = ph_fall2
end
if abs(hold_end2 - vref_v) > band
  let wake_end = ph_fall3
end
if abs(hold_end3 - vref_v) > band
  let wake_end = ph_fall4
end
let wake_us = (wake_end - ten)*1e6
print wake_us

* Ready error and frame alignment
let ready_error_pct = 100*abs(hold_end3 - vref_v)/vref_v
print ready_error_pct
let ready_cycle = (ready_rise - tcycle0)/tclk
print ready_cycle

* Recovery, worst of the two loads
let recovery1 = 1000*abs(hold_end6 - vref_v)
let recovery2 = 1000*abs(hold_end8 - vref_v)
let recovery_mv = recovery1
if recovery2 > recovery1
  let recovery_mv = recovery2
end
print recovery_mv

* Rail-good to reset release
let reset_delay_ns = (reset_release - rail_good)*1e9
print reset_delay_ns

* Settling of A and X at the end of the sample
let settle_a_uv = 1e6*abs(core_a_late - core_a_early)
let settle_x_uv = 1e6*abs(x_late - x_early)
print settle_a_uv
print settle_x_uv
let edge_a_uv = 1e6*abs(core_a_open - core_a_late)
let edge_x_uv = 1e6*abs(x_open - x_late)
print edge_a_uv
print edge_x_uv

* ADC capture against the fixed charge-sharing ratio
let adc_ratio = 30/31
let adc_error1 = 100*abs(adc_capture1/(adc_ratio*vref_before1) - 1)
let adc_error2 = 100*abs(adc_capture2/(adc_ratio*vref_before2) - 1)
let adc_capture_error_pct = adc_error1
if adc_error2 > adc_error1
  let adc_capture_error_pct = adc_error2
end
print adc_capture_error_pct
.endc
.end
