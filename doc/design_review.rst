Design review
=============

The plan was reviewed before any design work by reading and hand calculation against the
specification, the locked limits and the kit notes. No simulation was run for the review itself.
Each finding below changed the plan, and the last column names the run that now covers it. A
second review of the plan added findings 11 to 13.

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The sequencer sat on the switched logic rail with en as its reset. The reset reached
       unpowered flops, and en released it on the same edge that switched the header on, so the
       flops came up in a random state (ready high with Vref at 0 V, or a count that skipped the
       kick). d_cosim has no supply, so no bench could see it.
     - breaks wake-up and ready
     - reset_n is en AND rail-good, from an HV detector on vdd_gated, so the reset holds until the
       flops are powered
     - tb/main.spice starts from vdd_gated at 0 V and prints the delay from rail-good to reset_n
       (row reset_order, positive). The Icarus reset test from all-X comes with the logic's bench,
       which is not built yet.
   * - 2
     - The phase generator and the pin buffers were LV gates on vdd. About 70 gates leaking 1 nA
       each at the fast corner and 70 C give about 90 nA in power-down.
     - breaks power-down current
     - vdd_gated carries the sequencer, the phase generator and the pin buffers. Only HV devices
       stay on vdd (en buffer, header, rail-good detector, clamps).
     - row powerdown_current at fast_hot (tb/powerdown.spice)
   * - 3
     - The C1 trim step was 7.5 uV/K, so the temperature trim reached only 46 uV/K. A bias current
       1.3 times typical moved the ideal C1 code off its range.
     - breaks trim range
     - C3 is 331 fF at mid code, the C1 step is 10 unit cells (20 uV/K) and the C2 step 2 unit
       cells (15 uV/K), so the trim reaches 124 uV/K. The fixed parts give zero drift at mid codes
       at tt.
     - row trim_range (10 mismatch samples at tt, tb/trim.py), and the codes that tb/drift.py prints
       at each corner
   * - 4
     - The sequencer draws about 0.4 uA at 1 MHz, and as a d_cosim model it draws nothing, so the
       active current read low.
     - makes the active row untrue
     - The wake-up counter stops once ready is high, and tb/active.spice hangs the synthesised
       gate-level netlist on vdd_gated beside the d_cosim model.
     - row active_current (tb/active.spice)
   * - 5
     - The auto-zero level VX sat at the floor of the OTA's NMOS stack at fast_hot, so the input
       pair left saturation in p1 and the gain fell to about 30.
     - eats the drift margin
     - VX at least 50 mV above the stack floor, and a DC gain of at least 60 dB at out = VX and at
       out = Vref, at every corner
     - rows ota_headroom, ota_gain_vx and ota_gain_vref (tb/ota.spice), and the drift row
   * - 6
     - ready at cycle 40 fell inside the recovery from a frame-aligned load, so the first hold end
       after ready was 0.77 % off.
     - breaks ready and wake-up
     - ready rises at cycle 32 with boost's fall, at a frame boundary. The ADC waits for ready, and
       every figure is read at a hold end at least 30 us after a load.
     - row ready_error (tb/main.spice) and the wakeup row
   * - 7
     - Recovery was budgeted with 30 pF and near-ideal weak inversion. At slow_cold with 33 pF and
       gm/Id of 25 per volt it leaves 0.88 mV, and 1.31 mV with a weak bias.
     - breaks recovery
     - The hold is closed 13 cycles of a 16-cycle frame and the OTA input runs at 1.0 uA.
     - row recovery at slow_cold (tb/main.spice)
   * - 8
     - Node A sagged while leg A was off, so C1 and C2 landed on a soft source and kicked X by
       about 233 mV. A and X settle together with about 130 ns, which left 0.6 to 1.5 mV on Vref
       at the end of a 0.95 us sample.
     - eats the drift margin
     - Leg A turns on one cycle before the sample (core_on), and the sample lasts two cycles.
       Leg A's gates are held while it is on, so its own switching cannot disturb its current.
     - rows p1_settling_a and p1_settling_x (tb/main.spice), and the drift row at slow_cold
   * - 9
     - The trim bench needed two cold-start transients for each of ten samples, about 29 minutes
       per corner.
     - misses the CI time
     - The drift and trim benches preset the hold and X, read at the end of frame 2, and run their
       points as parallel single-thread processes.
     - the wall time that .ci/run prints and the run count of each command bench
   * - 10
     - At the frame boundary hold falls and sample rises on one edge, and a plain NOR pair let p2
       fall one gate delay before ph, so the OTA drove the hold open-loop for that time.
     - minor, under 0.1 mV
     - ph sits inside p2's non-overlap loop. The hold now also ends one cycle before the sample
       starts, so the two no longer share an edge.
     - rows phase_gap_* (tb/phases.spice) at each corner
   * - 11
     - An ADC that connects while the hold loop is closed captures part of the recharge, so the
       droop is no fixed ratio. At tt about 2.2 mV (0.55 %) of error depends on the OTA's gm.
     - error of the ADC's reading
     - The ADC connects only while ph is open, for 1 us in cycle 15 just after a hold end, in
       every second frame counted from ready. The testbenches load it that way.
     - row adc_capture (tb/main.spice), the capture against the 30/31 charge-sharing ratio
   * - 12
     - core_on and sample fall on one clock edge, so leg A lost its current before p1e had frozen
       X. Node A then fell about 2 mV/ns and pulled X through C1 and C2, about 1.2 mV on Vref with
       a 5 ns lag, which varies with supply and temperature.
     - eats the line regulation
     - The phase generator makes leg_on = core_on OR p1, which keeps leg A on until p1 has fallen
       after p1e.
     - row line_regulation (tb/line.spice), and gap_leg_p1_ns that tb/phases.spice prints
   * - 13
     - The drift and wake-up rows are judged on the schematic only, and the drawn core spans three
       subcircuits with no boundary at which an extracted netlist can stand in.
     - layout coupling unseen
     - The drawn core (sparo_core, sparo_scnet and sparo_ota) is to be wrapped in one subcircuit
       that its extracted netlist replaces, and tb/drift.py and tb/main.spice run on it in the
       drawn block's configuration. The core is not drawn yet.
     - open, listed in signoff/pending

Review of the first landed circuit
----------------------------------

The first whole circuit was read again by hand calculation, and each finding below was checked
with runs of 420 us from enable at each corner and a supply ramp with en tied high. The findings
continue the numbering above. Finding 14 replaces the fix of finding 9.

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The testbenches read inside settling tails. The settled value was the mean of two early hold
       ends, so at slow_cold Vref read 356.4 mV where it settles at 397.3 mV about 160 us later, and
       no wake-up above 65.5 us could be printed. A dead circuit passed the wake-up figure. The
       drift and trim points read frame 2 after a preset, which pulled a slow loop toward the
       preset.
     - makes wake-up, recovery, ready, Vref, line and drift figures untrue away from tt
     - Every transient reading prints the step between its last two hold ends and gives no figure
       when the step exceeds its share of the limit (50 uV for the settled value and for line
       regulation, 100 uV for the power-up run, 10 uV for a drift or trim point). Wake-up is read against the settled value
       over every hold end and needs a live Vref. Recovery is read against the hold end just
       before each load.
     - rows settle_main, settle_wake, settle_powerup, settle_line_low, settle_line_high,
       settle_drift and settle_trim, and tests/test_main_readings.py on a stand-in with known
       waveforms
   * - 15
     - The bias current followed VGS_hv - 2 VGS_lv and spread from 0.28 to 2.05 times typical,
       which left the hold loop too slow at slow_cold.
     - breaks recovery, wake-up and line regulation at slow_cold
     - One LV device in saturation works against the subthreshold HV diode, so the current
       follows the difference of two thresholds that track across the corners.
     - rows bias_current_slow and bias_current_fast (tb/bias.spice)
   * - 16
     - Held charge leaked when hot. The bottom plate of an off code bit floated, the PMOS boost
       pass device sat at VGS = 0 on the held cascode gate, and VGS_B was near 4 UT at 70 C.
     - breaks drift and wake-up at fast_hot
     - Each off bit's bottom plate is tied to vss by its own switch, the boost pass device is an
       NMOS alone, and the core units are w=1u l=0.13u, whose higher threshold keeps VGS_B near
       6 UT at fast_hot.
     - rows settle_main and drift at fast_hot, and row core_vgs_b (tb/bias.spice)
   * - 17
     - The OTA's held bias was sampled while kick was high and the bias loop had not settled, so
       frame 0 was lost. An enable 30 ns before a clock edge moved every hold end one cycle later,
       and the end of frame 2 then fell near 50 us.
     - breaks wake-up
     - The sequencer's reset is held until bias_ok, and kick is held high during the reset, so
       the held gates of leg A and of the OTA follow the bias as it starts. The OTA's held
       capacitors are 0.25 pF, so one refresh in cycle 15 settles them. Vref must be in its band
       at the end of frame 1.
     - rows wakeup (tb/main.spice) and wakeup_early (tb/wake.spice, enable 30 ns before a clock
       edge)
   * - 18
     - With en tied high and the supply ramped from 0 V to 1.08 V in 10 us at slow_cold, the bias
       never started, Vref stayed below 3 mV and ready rose at 42.5 us.
     - breaks the circuit and makes ready false
     - The bias block starts itself whenever its loop is dead, with no kick, and its bias_ok
       holds the sequencer in reset, so ready can rise only once the bias runs.
     - row powerup_ready_error (tb/powerup.spice) at every corner
   * - 19
     - A bias device was 26 um long, beyond the model's valid range of 0.13 to 10 um.
     - makes a figure untrue
     - Long devices are series stacks of devices within range.
     - tests/test_device_sizes.py reads every netlist in spice/ and fails on a size out of range

Changes after the review
------------------------

The runs of the first whole circuit led to the changes below. They are recorded in the failure
log with the runs that showed them, and have not been through an independent review.

* The hold phase ends at cycle 14 instead of 15, so Vref is read before leg A turns on.
* The OTA's load and cascode gates are held from the sample to the next hold end, and follow the
  shared bias only in cycle 15 and while kick is high.
* Leg A's gates are held while leg A is on.
* The ADC connects in cycle 15 rather than cycle 1, so that the first hold end at least 30 us
  after a load comes before the next load.
* The core devices are w=1u l=0.5u in weak inversion, and C1, C2 and C3 were resized for them.

The fixes of findings 14 to 19 changed the architecture again, and have not been through an
independent review either:

* The bias loop sets its current with one LV stack against the HV diode, starts itself, and gives
  bias_ok, which holds the sequencer in reset and is latched until en falls.
* kick is held high while the sequencer is in reset.
* The core units are w=1u l=0.13u, and C1, C2 and C3 are whole numbers of one unit cell.
* The OTA's boost pass device is an NMOS alone, and its held capacitors are 0.25 pF.
* Every off code bit's bottom plate is tied to vss.
* The testbenches connect the ADC from the circuit's own frame signals.
