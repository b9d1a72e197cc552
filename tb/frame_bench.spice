* Sparo frame testbench body
.include ../spice/sparo.spice
.include drive.spice
.include adc.spice
.include adc_host.spice

vsupply vdd 0 {vdd}

* Run length
* Cycle 0 of frame 0 starts once the bias runs, about 3 to 17 us after enable. With the ADC's loads
* the run reads the hold ends of frames 0 to 11, and stops past the last even at the latest start.
* Without them it reads frames 0 to 5. The settled value is the last hold end of the run.
.param falls={6 + 6*adc_loads}
.param tstop={16u*falls + 22u}

* ADC loads
* The deck that includes this body sets adc_loads before it. With adc_loads at 1 the ADC connects
* in every second frame from ready, in frames 2, 4 and 6. The hold end two frames after each
* connection is read against the settled value, and the run goes on load-free for five frames
* after the last one.
vallow adc_allow 0 {adc_loads*vdrive}
xhost ready xdut.hold xdut.core_on xdut.sample adc_allow adc_connect adc_reset adc_host
xadc vref adc_connect adc_reset 0 adc_sampler

.ic v(vref)=0 v(xdut.vdd_gated)=0

.csparam tstop={tstop}
.csparam tclk={tclk}
.csparam vhalf={vdd/2}
.csparam vdrive_half={vdrive/2}
.csparam vgood={0.9*vdd}
.csparam falls={falls}
.csparam loads={3*adc_loads}

.control
set num_threads=1
save v(vref) v(ready) v(en) v(xdut.ph) v(xdut.p1e) v(xdut.vdd_gated) v(xdut.reset_n) v(xdut.core_a)
+ v(xdut.x) v(xadc.sample) v(adc_connect)
* A 10 ns step cap moved a point's Vref by 1 uV against 5 ns and ran 16 % faster
tran 10n $&tstop uic

* Read every hold end
* ph falls for the k-th time at the end of the hold of frame k - 1.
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
* The last hold end of the run is the settled value when it moved no more than 50 uV from the one
* before.
let vref_v = hold_end[falls]
let vref_step_uv = 1e6*abs(hold_end[falls] - hold_end[falls - 1])
print vref_step_uv
let settled = 0
if vref_step_uv <= 50 and vref_v > 0.1
  let settled = 1
  let vref_mv = 1000*vref_v
  print vref_mv
else
  echo "no settled value: the step between the last two hold ends exceeds 50 uV, or Vref is dead"
end

* ADC connections
* Load c follows the hold end of frame 2c (fall 2c + 1) by less than 1 us. Each hold end that
* lies at least 30 us after the latest connection before it counts for recovery, and a hold end
* closer after a connection than that counts for neither recovery nor wake-up.
let t_connect = vector(loads + 1)
let t_release = vector(loads + 1)
let after_load = vector(falls + 1)
let aligned = 1
let c = 1
while c <= loads
  let tc = -1
  let tr = -1
  meas tran tc when v(adc_connect)=$&vdrive_half rise=$&c
  meas tran tr when v(adc_connect)=$&vdrive_half fall=$&c
  let t_connect[c] = tc
  let t_release[c] = tr
  let tc_ns = 1e9*tc
  echo "adc_connect $&c $&tc_ns"
  let gap_us = (tc - hold_time[2*c + 1])*1e6
  if gap_us <= 0 or gap_us >= 1
    let aligned = 0
  end
  let c = c + 1
end
if loads > 0
  print aligned
end
let k = 1
while k <= falls
  let after_load[k] = -1
  let c = 1
  while c <= loads
    if t_connect[c] < hold_time[k]
      let after_load[k] = (hold_time[k] - t_connect[c])*1e6
    end
    let c = c + 1
  end
  let k = k + 1
end

* Wake-up
* The hold end after the last one outside the band, over every hold end that the loads leave alone.
let band = 0.005*vref_v
let outside = 0
let k = 1
while k <= falls
  if after_load[k] < 0 or after_load[k] >= 30
    if abs(hold_end[k] - vref_v) > band
      let outside = k
    end
  end
  let k = k + 1
end
if settled > 0 and outside < falls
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

* Recovery against the settled value
* Every hold end from 30 us after a connection on, the settled one itself left out.
if loads > 0
  let recovery_mv = -1
  let read_count = 0
  let k = 1
  while k < falls
    if after_load[k] >= 30
      let error_mv = 1000*abs(hold_end[k] - vref_v)
      let after_us = after_load[k]
      echo "recovery_read $&k $&after_us $&error_mv"
      let read_count = read_count + 1
      if error_mv > recovery_mv
        let recovery_mv = error_mv
      end
    end
    let k = k + 1
  end
  print read_count
  if settled > 0 and aligned > 0 and read_count >= loads
    print recovery_mv
  else
    echo "no recovery figure: Vref has not settled, or a load missed its frame"
  end

  * ADC capture against the fixed charge-sharing ratio
  let adc_capture_error_pct = 0
  let adc_ratio = 30/31
  let c = 1
  while c <= loads
    let t_before = t_connect[c] - 10n
    let t_capture = t_release[c] - 20n
    meas tran adc_capture find v(xadc.sample) at=$&t_capture
    meas tran vref_before find v(vref) at=$&t_before
    let adc_error = 100*abs(adc_capture/(adc_ratio*vref_before) - 1)
    if adc_error > adc_capture_error_pct
      let adc_capture_error_pct = adc_error
    end
    let c = c + 1
  end
  if aligned > 0
    print adc_capture_error_pct
  end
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
