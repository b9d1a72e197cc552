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
     - The wake-up counter stops once ready is high, and tb/active.py adds the supply current of
       the synthesised gate-level netlist, simulated on its own rail at the same corner over the
       same window, to that of the circuit with the d_cosim model.
     - row active_current (tb/active.py)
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
log with the runs that showed them, and are reviewed in the section below.

* The hold phase ends at cycle 14 instead of 15, so Vref is read before leg A turns on.
* The OTA's load and cascode gates are held from the sample to the next hold end, and follow the
  shared bias only in cycle 15 and while kick is high.
* Leg A's gates are held while leg A is on.
* The ADC connects in cycle 15 rather than cycle 1, so that the first hold end at least 30 us
  after a load comes before the next load.
* The core devices are w=1u l=0.5u in weak inversion, and C1, C2 and C3 were resized for them.

The fixes of findings 14 to 19 changed the architecture again, and are reviewed in the section
below as well:

* The bias loop sets its current with one LV stack against the HV diode, starts itself, and gives
  bias_ok, which holds the sequencer in reset and is latched until en falls.
* kick is held high while the sequencer is in reset.
* The core units are w=1u l=0.13u, and C1, C2 and C3 are whole numbers of one unit cell.
* The OTA's boost pass device is an NMOS alone, and its held capacitors are 0.25 pF.
* Every off code bit's bottom plate is tied to vss.
* The testbenches connect the ADC from the circuit's own frame signals.

Review of the changes
---------------------

This review covers both lists above and the three switch changes that followed them: leg B's enable
switch became a thin-oxide sg13_lv_nmos of w=1u l=0.13u, leg A's switch was widened to w=2u, and
the auto-zero dummy became w=0.15u l=0.13u. It was done by reading the netlists in spice/, the
sequencer in rtl/, the ADC host of the testbenches, the failure log, the pending list and the
history of the last commits, and by hand calculation. The figures it starts from are the
project's own: the results table in the README (CI run of 5554f6e), the failure log's runs after the
switch changes, and the CI run of 90d810a, after which no locked circuit row is pending.

Where a hand estimate depended on a leakage current that cannot be calculated by hand, the current
was taken from operating-point runs of single kit devices (ngspice, one thread), and nothing else
was simulated. These runs were:

* sg13_lv_nmos w=0.3u l=0.3u and w=1u l=0.13u at VGS = 0 with VDS at core_b's level, and the core
  unit as a diode at that level, at ff 70 C, ff 0 C and tt 70 C.
* The three sg13_lv_pmos whose gates sit on the OTA's held bias (load, boost load and regulating
  source), with the load at 1 uA, at ff 70 C and 1.32 V, tt 27 C and 1.2 V, ss 0 C and 1.08 V,
  and at ff 0 and 35 C and tt 0 and 70 C.
* The auto-zero dummy's gate current at ff 70 C and 1.32 V.

No block or whole-circuit testbench was run, so no finding below is verified by simulation. The
layout and the extracted kernel were not reviewed. The sequencer's own bench does not exist yet,
so the RTL was traced by hand only.

The hand calculations use the following values:

* C3 = 141 Cu at value code 27, C1 = 331 Cu and C2 = 65 Cu at TC codes 3, so C1/C3 = 2.35,
  (C1 + C2)/C3 = 2.81, and Ctotal/C3 is about 4.0 with 50 fF of parasitics at X.
* 1.08 V at slow_cold and 1.32 V at fast_hot.
* Leg B at fast_hot carries one bias unit (103.8 nA), which is 13 nA per core unit at
  VGS_B = 159 mV (13.0 nA in the device run).
* The kit's LV MOS models give 1.5 V as the maximum drain-source voltage, and 1.6 V on every
  terminal pair in their operating-area parameters.

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 30 30

   * - No.
     - Failing case or change checked
     - Severity
     - Fix
     - Covered by
   * - 20
     - Leg B's switch in thin oxide. At slow_cold the switch sees 1.08 - 0.37 = 0.71 V of gate
       drive with 0.37 V of source-bulk bias. The core unit of the same size carries 15.6 nA at
       0.37 V, and the switch has about 0.28 V more effective drive after body effect, so it
       could carry microamps. At 125 nA its drop is about 1 mV, and the cascode stays saturated.
       The HV switch it replaces had about 0.74 V, close to the 727 mV that an HV diode needs for
       125 nA at ss and 0 C before body effect, which fits the starved leg in the failure log.
       Every terminal of the new switch stays between vss and vdd, so its oxide sees at most
       1.32 V, within the kit's 1.5 V. In power-down the switch is in
       series with two LV PMOS at VSG = 0, which set the leakage.
     - none found
     - none needed
     - rows vref_corners and line_regulation at slow_cold and powerdown_current at fast_hot,
       CI run of 90d810a
   * - 21
     - Leg A's switch at w=2u. At slow_cold VGS_A is about 0.45 V, so the switch has
       1.08 - 0.45 = 0.63 V of gate drive, less about 70 mV of body effect. A core unit carries
       about 290 nA at 0.45 V, so two units' width with 0.1 V more drive reaches roughly 5 uA in
       saturation, four times leg A's 1.17 uA, with a drop of about UT ln(1/(1 - 0.23)) = 6 mV.
       The old w=0.3u switch reached under 1 uA, below leg A's current, which fits the 0.96 V
       drain in the failure log. The switch's channel charge is now about 2 fC at fast_hot. It
       reaches core_a only at turn-off, and turn-off follows p1's fall by the leg_on gate and four
       HV inverters, so C1 and C2 have already left node A. At ff 70 C the open switch leaks a
       few nanoamps into core_a, which then rests a few tens of millivolts above 0 V. core_a is no
       held node.
     - none found
     - none needed
     - rows p1_settling_a and line_regulation at slow_cold
   * - 22
     - The auto-zero dummy at w=0.15u l=0.13u, 0.22 of the switch's gate area. One femtofarad of
       net gate or coupling capacitance that swings with the supply between the auto-zero and the
       hold end moves Vref by 1 fF/C3, which is 3.3 mV/V or 0.83 %/V. The three runs in the failure
       log (+0.70, -1.24 and -3.0 %/V) put the null near 0.18 of the switch's area, so the size
       fits. Three hazards remain. (a) The dummy (l=0.13u) and the switch (l=0.3u) have different
       thresholds, so their fixed charges cancel only at one corner. The rest is an offset that
       the value code trims. (b) The split of the switch's charge depends on the OTA's gm, which
       is four times higher in boost, so frames 0 and 1 carry a different residual, bounded by
       0.2 x 0.45 fC / C3 = 0.3 mV. That is well inside the 0.5 % band at the end of frame 1.
       (c) The null was tuned on the schematic. On the extracted kernel, 0.5 fF of net coupling
       from p1, p2 or ph to X (each phase carries about 10 fF of wire to the arrays) adds
       0.4 %/V, which would double today's 0.4 to 0.5 %/V. The dummy's own gate current into X
       in the hold is 1.5 pA at fast_hot (device run), about 65 uV on Vref, less than before.
     - line regulation margin on the extracted core unknown
     - On the layout, route p1e and p1eb symmetrically to X, and keep p1, p2 and ph off X behind
       vss. Check the null again on the extracted kernel.
     - row line_regulation, on the extracted kernel in every whole-circuit testbench since commit
       06c5cfe
   * - 23
     - The hold ends at cycle 14, so Vref is read before leg A turns on. hold and core_on change
       on the same clock edge. ph falls four LV stages after it (two pin buffers, the NAND and its
       inverter), and on_late rises eight stages after it (two pin buffers, the leg_on gate and
       inverter, and four HV inverters). Leg A's held gates keep its turn-on kick off pbias and
       therefore off leg B, and track waits for phb. The order holds, with a margin of a few gate
       delays.
     - none found
     - none needed
     - no row prints the delay from ph's fall to on_late's rise. tb/phases.spice could print it
       beside the four gaps.
   * - 24
     - The OTA's load and cascode gates are held from the sample to the hold end, now on 0.25 pF.
       The held node bias_held drives 136 um2 of thin-oxide PMOS gate (load 32, boost load 96,
       regulating source 8). Their gate tunnelling at the 1 uA operating point is 122 pA at
       fast_hot, 58 pA at tt and 29 pA at slow_cold (device runs). With 0.25 pF plus about 0.6 pF
       of gate in weak inversion, bias_held rises 1.9 mV at fast_hot in the 13 us from the
       auto-zero to the hold end (0.9 mV at tt). The OTA's current falls about 5 %, and VX falls
       by about the same 1.9 mV, because input and load have similar slope factors. Ctotal/C3
       makes that about -7.5 mV on Vref at fast_hot, -3.6 mV at tt and -1.8 mV at slow_cold.
       At the fast corner it moves from -5.9 mV at 0 C to -7.5 mV at 70 C, which is -23 uV/K
       before trim. The rows include it, because the kit's models carry gate current.
       The hazard is that the reference then depends on the tunnelling model and on the clock
       period. The change from 1 pF to 0.25 pF roughly doubled the effect. Leg A's held gates see
       the same leakage for only 3 us on 2 pF, under 0.15 mV.
     - eats value and TC trim range; Vref depends on gate leakage
     - Give xboost_source its own gate node, switched to bias_held in boost and to vdd otherwise.
       This removes 70 % of the leakage. Return the held capacitors to about 1 pF, since kick now
       tracks through the reset, which was the reason for 0.25 pF. The offset falls to about
       1.6 mV at fast_hot. The refresh in cycle 15 must still settle, because pbias has a time
       constant near 0.8 us.
     - rows vref_corners and drift (schematic, gate current modelled). The sensitivity is open.
   * - 25
     - The new bias loop falls with temperature, about -0.85 %/K at tt. The failure log gives
       0.54 of typical at ss and 70 C. Recovery is a single settling of the 12.9 mV droop over
       the 24 us that the hold is closed. A time constant that scales with C_hold/(I gm/Id), with
       the slow and fast capacitor corners at +-10 %, reproduces the CI figures (0.16 and
       0.37 mV against 0.172 and 0.372 mV at slow_cold and fast_hot from 0.166 mV at tt). The same
       scaling gives 0.93 mV at tt and 70 C, and 2.0 mV at ss and 70 C, where tau is about 13 us.
       The drift row runs every corner at 70 C, so ss at 70 C is inside the specification's
       range. No locked row reads recovery there, because process and temperature cancel at
       slow_cold and fast_hot.
     - likely breaks recovery at ss and 70 C, marginal at tt and 70 C (estimate)
     - Run tb/main.spice at ss and at tt at 70 C and 1.08 V to confirm. If it is confirmed, give
       the OTA's bias a PTAT share so that its gm holds over temperature. More OTA current
       alone does not fit, because about 1.9 uA in the OTA brings the total near 2.8 uA against
       the 2.5 uA limit.
     - confirmed on the schematic: 1.50 mV at ss, 70 C and 1.08 V (corner slow_hot, README). The
       OTA's own bias (finding 33) brought it to 0.359 mV at slow_hot on the extracted kernel with
       the ADC in every permitted frame (README, Hot corners at the low supply). Wake-up and
       p1_settling_a are missed there, listed in signoff/pending (slow_hot_wakeup_settling)
   * - 26
     - Every off code bit's bottom plate tied to vss. Each bit now has one thin-oxide device at
       VGS = 0 from its capacitor's common node to vss. For a bit that is on, it is the tie,
       which leaks 0.94 nA at ff 70 C (device run, w=0.3u l=0.3u). For a bit that is off, it is
       the code switch, at 0.32 nA (w=1u l=0.13u). Before the change no such path existed.
       At fast_hot and TC code 3 the C1 network draws 2.2 nA from core_b in p2, 2.1 % of leg B,
       and VGS_B falls 0.83 mV, which gives +1.9 mV on Vref. core_a loses 4.2 nA in p1
       (-0.5 mV on Vref), and the C3 ties load the OTA's output with about 4.4 nA in p2, which
       needs about 0.24 mV at X (-1 mV on Vref). These terms partly cancel at mid codes. Each
       depends on its own code, about 0.6 nA per bit whatever the bit's weight, so at the fast
       corner the PTAT code's steps are no longer binary (about +0.5 mV per bit at 70 C). At ff
       0 C the leakage is about twenty times lower, so the error bends the curve instead of
       tilting it. The drift budget allows 10 ppm/C for charge injection and leakage.
     - eats the drift margin at the fast corner; bends the code map
     - Make the ties sg13_hv_nmos (w=0.3u l=0.45u). They are static, and vdd_gated drives them
       hard enough to pass 0 V. Narrow the C1 code switches to w=0.3u l=0.13u (about 0.1 nA each).
       The largest bit of 86 fF still settles in tens of nanoseconds at slow_cold.
     - row drift at fast_hot (schematic). The code steps are open until the model is built.
   * - 27
     - Core units of w=1u l=0.13u. With the kit's 3.9 mV um, a unit's threshold spread is
       10.8 mV, 5.4 mV for leg A and 3.8 mV for leg B. Vref moves by 2.81 dA - 2.35 dB, so its
       spread is 17.6 mV (4.4 %). The value code spans C3 from 114 to 177 Cu, which trims an
       untrimmed Vref from 323 to 502 mV (-19 % to +25 %) at mid TC codes. At fast_hot the
       untrimmed value was -4.9 %, so a -3 sigma core on a fast wafer needs -18 %, within about
       1 % of the end before the TC codes move the value. trim_range sees ten samples at tt,
       which reach about 1.5 sigma.
     - yield risk, not a failing row
     - Centre the value range, for example with a C3 fixed part of 108 Cu (-23 % to +21 %), or add
       a seventh value bit.
     - row trim_range at tt only. Coverage at 3 sigma on the fast corner is open.
   * - 28
     - kick held high while the sequencer is in reset. The pins make kick = seq_kick OR NOT
       reset_n, but seq_kick is reset to 0 by reset_sync_n, and first_start sets it only at the
       third wake_clk edge after reset_n rises. kick is therefore low for two to three cycles
       between the release and cycle 0, and the OTA's held bias is frozen there. The bias has
       settled by then, because bias_ok waits for it, and kick tracks again through cycles 0 to 3,
       so no effect on Vref is expected. The README and the comment in sparo_pins say otherwise.
     - minor
     - Reset kick to 1 in the RTL, so that seq_kick is high through the synchroniser. If not,
       correct the README and the comment.
     - open (the sequencer's bench is not built yet)
   * - 29
     - bias_ok latched until en falls. The latch stops the first kick's dip from resetting the
       sequencer, as intended. As a result, reset_n no longer sees a bias that stops while en
       stays high. After a supply dip below the specification's range, with en tied high, ready
       stays high, and rail-good follows vdd, so the flops can restart in any state. The
       start-up branch still restarts the loop, because start depends on sense and not on the
       latch.
     - minor, outside the specification's supply range
     - None needed for the specification. The datasheet should state that en must be cycled
       after a supply dip.
     - row powerup_ready_error covers a ramp from 0 V only
   * - 30
     - The OTA's boost pass device is an NMOS alone. At slow_cold pcasc is about
       1.08 - 0.16 - 0.45 = 0.47 V, and the l=0.5u NMOS passes it with about 0.2 V above its
       threshold with body effect. When it is off, its source is casc_held, so VGS is about
       -0.5 V and no subthreshold current reaches the held node.
     - none found
     - none needed
     - rows wakeup and ota_phase_margin_boost at slow_cold
   * - 31
     - The ADC connects in cycle 15 from the circuit's own frame signals. The host connects
       100 ns after core_on rises with sample low, after ph has fallen, and releases 100 ns into
       cycle 0 while ph is still open. The first hold end after a load is 32 us later, with the
       hold closed for 24 us of it, which is the figure that finding 25 uses.
     - none found
     - none needed
     - rows adc_capture and recovery at the three corners
   * - 32
     - Recovery was read for the second load against the hold end just before it, and the ADC
       connected only in frames 6 and 8. That hold end still carries the first load's residual,
       and in use the ADC connects in every second frame from ready on, so each load adds to the
       ones before. At ss, 70 C and 1.08 V the hold end before each connection then sat 1.66 mV
       below the load-free value (1.86 mV after the first loads), on the design of commit ebc8282.
     - makes the recovery row untrue
     - tb/main.spice now connects the ADC in frames 2, 4 and 6, from the first frame after ready,
       reads every hold end at least 30 us after a connection against the settled value, and
       runs five load-free frames after the last load for that value, which must show a step of
       at most 50 uV
     - rows recovery and settle_main at the three corners, and the main testbench at slow_hot,
       typical_hot_low and fast_hot_low (signoff/crossings.toml, outside CI, README)
   * - 33
     - The bias sets its unit current where an LV stack in saturation, gated by a subthreshold
       HV diode, carries it, so the current follows VGS_hv - Vth_lv. The kit draws the LV and HV
       globals independently, and the locked corners move both families together. With the two
       corner libraries set apart tb/bias.spice gave from 28.2 nA (LV ss, HV ff, 70 C) to
       289.8 nA (LV ff, HV ss, 0 C), against 123.4 nA at tt.
     - breaks recovery and wake-up for one family's skew alone, and raises the active current
       at the other end
     - the OTA takes its gm from a bias of its own, a beta multiplier on rppd with its own
       start-up (commit 06c5cfe). The core keeps the shared bias, whose spread the value trim
       covers.
     - row ota_gm at the three corners, and tb/skews.py (``make skews``, outside CI, README)
       at the four one-family skews and the two opposite ones. p1_settling_a and p1_settling_x
       are missed at 70 C at two one-family skews, listed in signoff/pending
       (skews_p1_settling).
   * - 34
     - The hold loop's speed followed the bias unit, which falls about 0.85 %/K, and the OTA's
       held bias converged by only about half its error each frame. At ss, 70 C and 1.08 V the
       loop's time constant was about 12 us.
     - breaks recovery at the hot, slow, low-supply end of the range, and kept points from
       settling in fewer than twelve hold ends
     - the OTA's own bias (finding 33) needs no hold. Boost now ends with the hold of frame 1,
       and the drawn kernel's unit capacitors are merged before simulation (doc/failures.rst).
       The whole-circuit points then settled within 5 uV by their sixth hold end, and the kernel
       points within 10 uV by their seventh.
     - rows ota_gm, recovery, settle_drift and settle_trim
   * - 35
     - CI took 4423 s on 8 cores at commit ebc8282, and the drift and trim points took about 330
       of its 539 CPU-minutes.
     - puts every landing at risk
     - points of six hold ends in place of eight, the trim readings on the kernel with its bias
       and phase generator in place of the whole circuit, shorter wake-up, power-up, line and
       active runs, and a 10 ns step cap, which moved a point by 1 uV
     - .ci/run's printed wall time, ci_time in signoff/pending

Findings 24 to 27 ask for a circuit change, and finding 28 for a change of the RTL or its
description. Finding 25 is the most severe, because it is likely to break recovery inside the
specification's range, and it needs a run to confirm it before the bias is changed. Findings 20,
21, 23, 30 and 31 need no change. Finding 22 is open until the extracted kernel runs in the
whole-circuit testbenches.

Review of the two-cycle transfer
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 49
     - At ss and 70 C one cycle of transfer left node B and out unsettled, so frame 1, the last
       boosted, ended 0.6 % above the settled value.
     - breaks wake-up
     - transfer in cycles 2 and 3, short boost sources
     - wake-up rows at slow_hot
