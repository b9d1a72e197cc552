* Sparo frame testbench body
.include ../spice/sparo.spice
.include drive.spice
.include adc.spice
.include adc_host.spice

vsupply vdd 0 {vdd}

* Run length
* Cycle 0 of frame 0 starts once the bias runs, about 3 to 15 us after enable. The run stops 197 us
* after enable, past the hold end of frame 10 even at the latest start.
.param tstop=198u

* ADC loads
xhost ready xdut.hold xdut.core_on xdut.sample adc_connect adc_reset adc_host
xadc vref adc_connect adc_reset 0 adc_sampler

.ic v(vref)=0 v(xdut.vdd_gated)=0

.csparam tstop={tstop}
.csparam tclk={tclk}
.csparam vhalf={vdd/2}
.csparam vdrive_half={vdrive/2}
.csparam vgood={0.9*vdd}

.control
set num_threads=1
save v(vref) v(ready) v(en) v(xdut.ph) v(xdut.p1e) v(xdut.vdd_gated) v(xdut.reset_n) v(xdut.core_a)
+ v(xdut.x) v(xadc.sample) v(adc_connect)
tran 5n $&tstop uic

* Read every hold end
* ph falls for the k-th time at the end of the hold of frame k - 1.
let falls = 11
let hold_end = vector(falls + 1)
let hold_time = vector(falls + 1)
let k = 1
while k <= falls
  let he = -1
  let ht = -1
  meas tran ht when v(xdut.ph)=$&vhalf fall=$&k
  meas tran he find v(vref) when v(xdut.ph)=$&vhalf fall=$&k
  let hold_end[k] = he
  let hold_time[k] = ht
  let he_uv = 1e6*he
  let ht_ns = 1e9*ht
  echo "hold_end $&k $&ht_ns $&he_uv"
  let k = k + 1
end
let t_enable = -1
let t_ready = -1
meas tran t_enable when v(en)=$&vdrive_half rise=1
meas tran t_ready when v(ready)=$&vhalf rise=1
let enable_ns = 1e9*t_enable
let ready_ns = 1e9*t_ready
echo "wake $&enable_ns $&ready_ns"

* Trace Vref every microsecond for the datasheet's plots
* The trace stops 2 us short of the run's end, where a reading could fall past the last point.
let trace_time = 1u
while trace_time < tstop - 2u
  meas tran trace_v find v(vref) at=$&trace_time
  let trace_ns = 1e9*trace_time
  let trace_uv = 1e6*trace_v
  echo "trace $&trace_ns $&trace_uv"
  let trace_time = trace_time + 1u
end

* Settled value
* Frames 2 to 6 carry no load. The hold end of frame 6 is the settled value when it moved no
* more than 50 uV from frame 5.
let vref_v = hold_end[7]
let vref_step_uv = 1e6*abs(hold_end[7] - hold_end[6])
print vref_step_uv
let settled = 0
if vref_step_uv <= 50 and vref_v > 0.1
  let settled = 1
  let vref_mv = 1000*vref_v
  print vref_mv
else
  echo "no settled value: the step between the hold ends of frames 5 and 6 exceeds 50 uV, or Vref is dead"
end

* Wake-up
* The hold end after the last one outside the band, over frames 0 to 6.
let band = 0.005*vref_v
let outside = 0
let k = 1
while k <= 7
  if abs(hold_end[k] - vref_v) > band
    let outside = k
  end
  let k = k + 1
end
if settled > 0 and outside < 7
  let wake_us = (hold_time[outside + 1] - t_enable)*1e6
  print wake_us
else
  echo "no wake-up figure: Vref never entered its band, or has not settled"
end

* Ready error at the first hold end after ready
let ready_offset_us = (hold_time[3] - t_ready)*1e6
print ready_offset_us
if settled > 0 and ready_offset_us > 0 and ready_offset_us < 16
  let ready_error_pct = 100*abs(hold_end[3] - vref_v)/vref_v
  print ready_error_pct
end

* Recovery against the hold end just before each load
* Load 1 follows the hold end of frame 6 and is read at frame 8, and load 2 follows frame 8 and is
* read at frame 10, each 32 us after the load.
let t_connect1 = -1
let t_connect2 = -1
let t_release1 = -1
let t_release2 = -1
meas tran t_connect1 when v(adc_connect)=$&vdrive_half rise=1
meas tran t_connect2 when v(adc_connect)=$&vdrive_half rise=2
meas tran t_release1 when v(adc_connect)=$&vdrive_half fall=1
meas tran t_release2 when v(adc_connect)=$&vdrive_half fall=2
let connect1_ns = 1e9*t_connect1
let connect2_ns = 1e9*t_connect2
echo "adc_connect $&connect1_ns $&connect2_ns"
let load1_frame = floor((t_connect1 - t_ready)/16e-6) + 2
let load2_frame = floor((t_connect2 - t_ready)/16e-6) + 2
print load1_frame load2_frame
let load1_gap_us = (t_connect1 - hold_time[7])*1e6
let load2_gap_us = (t_connect2 - hold_time[9])*1e6
let read1_gap_us = (hold_time[9] - t_connect1)*1e6
let read2_gap_us = (hold_time[11] - t_connect2)*1e6
print load1_gap_us load2_gap_us read1_gap_us read2_gap_us
let aligned = 0
if load1_frame = 6 and load2_frame = 8 and load1_gap_us > 0 and load1_gap_us < 1 and load2_gap_us > 0
  if load2_gap_us < 1 and read1_gap_us >= 30 and read2_gap_us >= 30
    let aligned = 1
  end
end
if settled > 0 and aligned > 0
  let recovery1_mv = 1000*abs(hold_end[9] - hold_end[7])
  let recovery2_mv = 1000*abs(hold_end[11] - hold_end[9])
  let recovery_mv = recovery1_mv
  if recovery2_mv > recovery1_mv
    let recovery_mv = recovery2_mv
  end
  print recovery1_mv recovery2_mv
  print recovery_mv
else
  echo "no recovery figure: Vref has not settled, or the loads missed their frames"
end

* ADC capture against the fixed charge-sharing ratio
if aligned > 0
  let t_before1 = t_connect1 - 10n
  let t_before2 = t_connect2 - 10n
  let t_capture1 = t_release1 - 20n
  let t_capture2 = t_release2 - 20n
  meas tran adc_capture1 find v(xadc.sample) at=$&t_capture1
  meas tran adc_capture2 find v(xadc.sample) at=$&t_capture2
  meas tran vref_before1 find v(vref) at=$&t_before1
  meas tran vref_before2 find v(vref) at=$&t_before2
  let adc_ratio = 30/31
  let adc_error1 = 100*abs(adc_capture1/(adc_ratio*vref_before1) - 1)
  let adc_error2 = 100*abs(adc_capture2/(adc_ratio*vref_before2) - 1)
  let adc_capture_error_pct = adc_error1
  if adc_error2 > adc_error1
    let adc_capture_error_pct = adc_error2
  end
  print adc_capture_error_pct
end

* Rail-good to reset release
let rail_good = -1
let reset_release = -1
meas tran rail_good when v(xdut.vdd_gated)=$&vgood rise=1
meas tran reset_release when v(xdut.reset_n)=$&vhalf rise=1
if rail_good > 0 and reset_release > 0
  let reset_delay_ns = (reset_release - rail_good)*1e9
  print reset_delay_ns
end

* Settling of A and X at the end of the sample in frame 3
* The window ends 10 ns before the clock edge that ends the sample. The edge itself disturbs A and X
* before p1e opens, and that step is printed on its own.
let t_p1e = -1
meas tran t_p1e when v(xdut.p1e)=$&vhalf fall=4
let t_edge = 0.5u + floor((t_p1e - 0.5u)/tclk)*tclk
let t_late = t_edge - 10n
let t_early = t_edge - 110n
let t_open = t_p1e - 2n
meas tran core_a_late find v(xdut.core_a) at=$&t_late
meas tran core_a_early find v(xdut.core_a) at=$&t_early
meas tran core_a_open find v(xdut.core_a) at=$&t_open
meas tran x_late find v(xdut.x) at=$&t_late
meas tran x_early find v(xdut.x) at=$&t_early
meas tran x_open find v(xdut.x) at=$&t_open
let settle_a_uv = 1e6*abs(core_a_late - core_a_early)
let settle_x_uv = 1e6*abs(x_late - x_early)
print settle_a_uv settle_x_uv
let edge_a_uv = 1e6*abs(core_a_open - core_a_late)
let edge_x_uv = 1e6*abs(x_open - x_late)
print edge_a_uv edge_x_uv

.endc
