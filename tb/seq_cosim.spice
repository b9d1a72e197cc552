Sparo sequencer cosimulation order

* Supply and bench drive
Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdrive} 0.5u 5n 5n 495n 1u)
Vrst reset_src 0 pwl(0 0 1.7u 0 1.705u {vdrive})
Rclk clk_src clk_buf 1k
Rrst reset_src reset_n 1k

* Sequencer with its bridges
Aseq_in [reset_n clk_buf] [reset_n_d clk_d] seq_in
Aseq [reset_n_d clk_d] [kick_d boost_d core_on_d sample_d hold_d ready_d] seq_model
Aseq_out [kick_d boost_d core_on_d sample_d hold_d ready_d]
+ [seq_kick seq_boost seq_core_on seq_sample seq_hold seq_ready] seq_out
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sparo_seq.vvp"]
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=5n t_fall=5n

.control
set num_threads=1
save vdd seq_kick seq_boost seq_core_on seq_sample seq_hold seq_ready
tran 10n 40u

* Find one edge of every output
let threshold = 0.5 * v(vdd)[0]
meas tran kick_rise when v(seq_kick)=$&threshold rise=1
meas tran kick_fall when v(seq_kick)=$&threshold fall=1
meas tran boost_fall when v(seq_boost)=$&threshold fall=1
meas tran ready_rise when v(seq_ready)=$&threshold rise=1
meas tran sample_rise when v(seq_sample)=$&threshold rise=2
meas tran hold_rise when v(seq_hold)=$&threshold rise=1
meas tran core_on_rise when v(seq_core_on)=$&threshold rise=2

* Compare with the frame table
* The clock rises at 0.5 us + k us and the reset releases at 1.7 us, so
* cycle 0 opens at the edge at 4.5 us, after the two synchronising flops.
* Boost falls where cycle 15 of frame 1 opens, and ready where frame 2 opens.
let cycle_zero = 4.5e-6
let expected = vector(7)
let measured = vector(7)
let expected[0] = cycle_zero
let expected[1] = cycle_zero + 4e-6
let expected[2] = cycle_zero + 31e-6
let expected[3] = cycle_zero + 32e-6
let expected[4] = cycle_zero + 16e-6
let expected[5] = cycle_zero + 4e-6
let expected[6] = cycle_zero + 15e-6
let measured = 0 * expected - 1
if ( kick_rise > 0 )
  let measured[0] = kick_rise
end
if ( kick_fall > 0 )
  let measured[1] = kick_fall
end
if ( boost_fall > 0 )
  let measured[2] = boost_fall
end
if ( ready_rise > 0 )
  let measured[3] = ready_rise
end
if ( sample_rise > 0 )
  let measured[4] = sample_rise
end
if ( hold_rise > 0 )
  let measured[5] = hold_rise
end
if ( core_on_rise > 0 )
  let measured[6] = core_on_rise
end

let errors = 0
let index = 0
while index < 7
  if abs(measured[index] - expected[index]) > 50e-9
    let errors = errors + 1
  end
  let index = index + 1
end
echo "order_errors = $&errors"
let ready_us = measured[3] * 1e6
echo "ready_rise_us = $&ready_us"
.endc

.end
