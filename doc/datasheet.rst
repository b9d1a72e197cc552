Sparo datasheet
===============

Sparo is a duty-cycled voltage reference of about 400 mV for a SAR ADC, on IHP SG13G2. An NMOS
core is sampled at two current densities once in every 16-cycle frame of a 1 MHz clock, and three
trimmed capacitor ratios set its temperature coefficient and its value:

.. math::

   V_{ref} = \frac{C_1}{C_3}(V_{GS,A} - V_{GS,B}) + \frac{C_2}{C_3} V_{GS,A}

The result is held on a 30 pF hold capacitor that the ADC samples. It runs from 1.08 to 1.32 V over
0 to 70 C, draws about 2.2 uA while it runs and a few nanoamperes in power-down, and wakes in about
30 to 44 us (CI run of commit f11d3d8, extracted kernel, other blocks schematic).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - en
     - in
     - high runs, low powers down
   * - clk
     - in
     - 1 MHz
   * - ptat_code[2:0]
     - in
     - C1, coarse temperature coefficient
   * - ctat_code[2:0]
     - in
     - C2, fine temperature coefficient
   * - value_code[5:0]
     - in
     - C3, value
   * - vref
     - out
     - hold capacitor, high impedance in power-down
   * - ready
     - out
     - high once Vref has settled after wake-up

Set the codes while en is low, and hold them while en is high. The sequencer does not read the
codes, so ready stays high through a change made while en is high, and the hold ends that follow
it have not settled.

Block diagram
-------------

::

   en, clk, codes --> sparo_pins --> sparo_seq (wake-up sequencer, RTL in d_cosim)
                          |               | kick, boost, core_on, sample, hold
                          |               v
                          |          sparo_phases --> p1, p1e, p2, ph, leg_on
                          v               |
   sparo_bias --> sparo_core (legs A, B) --> sparo_scnet (C1, C2, C3, switches) --> 30 pF hold --> vref
   sparo_otabias --> sparo_ota (auto-zeroed, cascoded) <--> X, out

sparo_core, sparo_scnet and sparo_ota form the drawn kernel, sparo_kernel, whose extracted
netlist every whole-circuit testbench simulates.

Frame and ADC connection
------------------------

.. list-table::
   :header-rows: 1

   * - Cycle
     - Leg A
     - p1e, p1
     - p2
     - ph
     - Action
   * - 0 and 1
     - on
     - 1
     - 0
     - 0
     - sample: C1 and C2 on node A, X auto-zeroed, C3 reset
   * - 2 and 3
     - off
     - 0
     - 1
     - 0
     - transfer: the OTA settles on C3, and node B on C1
   * - 4 to 14
     - off
     - 0
     - 1
     - 1
     - hold: the OTA drives the hold capacitor, Vref is read where ph falls
   * - 15
     - on
     - 0
     - 1
     - 0
     - node A settles, the ADC may connect

The ADC must connect to vref only while the hold loop is open: for 1 us in cycle 15, just after a
hold end, in every second frame counted from the rising edge of ready (frames 2, 4, 6 and so on).
The 1 pF input then takes a fixed share (1/31) of the hold charge, and Vref is back within 1 mV at
the hold end 31 us later, before the next connection.

Power-down and wake-up
----------------------

With en low every block is off, vref is left high-impedance and the supply current is 7.1 nA at
fast_hot (CI run of commit f11d3d8, extracted kernel, other blocks schematic). When en rises, the
bias block starts itself on any supply ramp and raises bias_ok, and the sequencer leaves reset only
when en, the logic rail's good signal and bias_ok are all high. It runs two boost frames, in which
the OTA's current is raised, ends boost with the hold of frame 1, and raises ready where frame 2
starts. Vref is within 0.5 % of its settled value 40.5 us after enable at tt, 43.5 us at slow_cold
and slow_hot, and 30.5 us at fast_hot (signoff sim of tb/main.spice on the tree of commit bab2901,
extracted kernel). You should sample Vref only after ready is high.

.. image:: wakeup.png

.. image:: recovery.png

The wake-up and recovery plots show Vref every microsecond and its hold ends, from the main
testbench at tt on the extracted kernel (``make records``, signoff sim of tb/main.spice on the tree
of commit bab2901). The ADC connects in frames 2, 4 and 6, each marked in the recovery plot.

Trim
----

The trim codes are computed by the model from two readings at 0 and 70 C taken with mid codes
(4, 4, 32). Each reading gives VGS_A, VGS_B and Vref. The slope of VGS_A - VGS_B and of VGS_A
set the coarse code of C1 with C2 at mid range, and then the fine code of C2 that cancels what
remains. The part of Vref's slope that the charge balance leaves out (charge injection, the hold
loop's share) is taken as the same for every code. C3 is then sized for 400 mV at mid temperature.
model.codes_from_points does this, and tb/drift.py uses it before reading Vref at five
temperatures with the new codes. The drift and trim testbenches take their readings from the drawn
kernel with its bias blocks and phase generator, driven by sources that repeat the sequencer's
frames. At tt such readings lay 36 to 45 uV above the whole circuit's at the five temperatures of
the box, with the same codes (CI run of commit f11d3d8).

The model fits each corner from block runs at that corner: the core pair over temperature, the
OTA's DC gain, and the kernel's frames with the hold loop open and closed. It carries the capacitor
ratios of the three codes, the residual charge left on X, the OTA's finite gain and the hold loop's
share. At tt it sits within 0.064 mV of the transistors at five temperatures (row
model_agreement, against 1.5 mV, signoff sim of the model testbench on the tree of commit bab2901).
It reads 0.011 to 0.064 mV below the whole circuit at every one of them, 21.5 ppm/C for the model
and 21.6 ppm/C for the whole circuit with the same codes.

.. image:: vref_temperature.png

The plot shows the model's Vref against temperature at each corner with that corner's codes, and
the transistors' at tt (``make records``, signoff sim of the model bench on the tree of commit
bab2901). slow_cold and slow_hot share their process, supply and passives, and the model sweeps 0
to 70 C at each, so their curves are the same.

.. image:: vref_codes.png

Vref against each code at 0, 35 and 70 C, with the other two codes at their tt values. These come
from the model alone.

Noise
-----

ngspice has no periodic noise analysis, so the noise is an estimate from per-phase .noise runs of
the core and the OTA plus the kT/C of the sampled nodes, each referred to Vref. The sampled kT/C
at X dominates, and the total of about 310 uVrms misses the stretch limit of 60 uVrms.

.. image:: noise.png

The bars come from the noise testbench at each corner (``make records`` on the tree of commit
bab2901). The spectrum below gives
the densities of the three continuous parts at tt, referred to Vref at mid codes, from .noise runs
of the extracted kernel (``make spectrum``, model/spectrum.py, which writes doc/noise_spectrum.csv).
The sampled kT/C terms are white and are not in it. Over 10 Hz to 100 kHz the three read 90.5,
92.7 and 145.2 uVrms, as in the noise testbench.

.. image:: noise_spectrum.png

Mismatch
--------

The model gives the spread over 100 mismatch samples (``make spread``, model/spread.py, which
writes doc/mismatch_spread.csv). Each sample draws the core pair's offsets at 0 and 70 C from the
covariance of the ten fixed-seed transistor samples of the trim testbench in the CI run of commit
da5bc5e, and every unit capacitor from the kit's MIM mismatch (1 % over the square root of its
area in square micrometres). Each sample is then trimmed from two points at 0 and 70 C, as the trim
procedure does. Ten samples fix the covariance only roughly, the residual charge and hold share
are taken from tt for every sample, and the drift after trim is the model's.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - untrimmed Vref at 35 C, mid codes
     - 399.3 mV mean, 12.5 mV sigma, 362.7 to 430.7 mV
   * - least trim margin
     - 1.72 LSB (none below 0.5 LSB)
   * - trimmed Vref at 35 C
     - 399.0 to 402.2 mV
   * - drift after trim
     - 27.6 ppm/C mean, 36.5 ppm/C greatest (none above 60)

.. image:: mismatch_spread.png

Characteristics
---------------

Every figure in the table comes from the values.csv of one CI run, ``.ci/run`` on a fresh clone
of commit f11d3d8 with an empty HOME, made into the table by doc/results_table.py (``--rst``). The
whole-circuit testbenches simulate the extracted kernel with the other blocks as schematics, the
drift and trim testbenches the extracted kernel with its bias blocks and phase generator, and the
block testbenches simulate schematics. A blank cell is a corner at which the row is not judged.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - Source
   * - vref_typical
     - at least 392, at most 408
     - mV
     - 399.7
     -
     -
     -
     - extracted kernel, other blocks schematic
   * - vref_corners
     - at least 360, at most 440
     - mV
     - 399.7
     - 404.9
     - 405.6
     - 383.8
     - extracted kernel, other blocks schematic
   * - wakeup
     - at most 50
     - us
     - 40.51
     - 43.51
     - 43.51
     - 30.51
     - extracted kernel, other blocks schematic
   * - recovery
     - at most 1
     - mV
     - 0.2493
     - 0.4709
     - 0.4606
     - 0.0834
     - extracted kernel, other blocks schematic
   * - active_current
     - at most 2.5
     - uA
     - 2.166
     -
     -
     -
     - extracted kernel, other blocks schematic
   * - powerdown_current
     - at most 50
     - nA
     -
     -
     -
     - 7.056
     - extracted kernel, other blocks schematic
   * - line_regulation
     - at most 1
     - %/V
     - 0.104
     - 0.2475
     - 0.1779
     - 0.1254
     - extracted kernel, other blocks schematic
   * - drift
     - at most 60
     - ppm/C
     - 21.68
     - 29.16
     -
     - 22
     - extracted kernel with its bias blocks and phase generator, frames from sources
   * - drift_stretch
     - at most 30 (stretch)
     - ppm/C
     - 21.68
     - 29.16
     -
     - 22
     - extracted kernel with its bias blocks and phase generator, frames from sources
   * - trim_range
     - at least 0.5
     - LSB
     - 1.767 (worst of 10)
     -
     -
     -
     - extracted kernel with its bias blocks and phase generator, frames from sources
   * - model_agreement
     - at most 1.5
     - mV
     - 0.0641
     -
     -
     -
     - model against the extracted kernel, other blocks schematic
   * - noise
     - at most 60 (stretch)
     - uVrms
     - 310.3
     - 292.5
     - 345.8
     - 342.1
     - extracted kernel, other blocks schematic
   * - ota_phase_margin
     - at least 60
     - deg
     - 90.1
     - 90.74
     - 90.56
     - 89.76
     - schematic
   * - ota_phase_margin_boost
     - at least 60
     - deg
     - 89.87
     - 92.28
     - 91.47
     - 86.98
     - schematic
   * - bias_startup
     - at most 10
     - us
     - 4.635
     - 3.174
     - 7.879
     - 4.574
     - schematic
   * - sequencer_bench
     - at most 0
     -
     - 0
     -
     -
     -
     - RTL in Icarus
   * - sequencer_unknown
     - at most 0
     -
     - 0
     -
     -
     -
     - RTL in Icarus
   * - flow_violations
     - at most 0
     -
     - 0
     -
     -
     -
     - routed sequencer of the stock flow
   * - flow_setup_slack
     - at least 0
     - ns
     - 19.63
     -
     -
     -
     - routed sequencer of the stock flow
   * - flow_hold_slack
     - at least 0
     - ns
     - 0.1041
     -
     -
     -
     - routed sequencer of the stock flow
   * - cosim_order
     - at most 0
     -
     - 0
     - 0
     - 0
     - 0
     - configured
   * - ready_error
     - at most 0.5
     - %
     - 0.04541
     - 0.06332
     - 0.0321
     - 0.007556
     - extracted kernel, other blocks schematic
   * - reset_order
     - at least 0
     - ns
     - 6540
     - 9623
     - 10441
     - 12676
     - extracted kernel, other blocks schematic
   * - adc_capture
     - at most 0.25
     - %
     - 0.02065
     - 0.01434
     - 0.01377
     - 0.02722
     - extracted kernel, other blocks schematic
   * - p1_settling_a
     - at most 20
     - uV
     - 0.4
     - 0.3
     - 28.3
     - 0.8
     - extracted kernel, other blocks schematic
   * - p1_settling_x
     - at most 20
     - uV
     - 0.2
     - 2.4
     - 1.1
     - 1.3
     - extracted kernel, other blocks schematic
   * - ota_gain_vx
     - at least 60
     - dB
     - 75.95
     - 79.91
     - 74.29
     - 66.61
     - schematic
   * - ota_gain_vref
     - at least 60
     - dB
     - 76.1
     - 79.88
     - 74.26
     - 67.46
     - schematic
   * - ota_headroom
     - at least 50
     - mV
     - 155.4
     - 168.9
     - 167.4
     - 117.4
     - schematic
   * - phase_gap_p1e_p1
     - at least 0
     - ns
     - 14.98
     - 18.15
     - 22.03
     - 13.87
     - schematic
   * - phase_gap_p1_p2
     - at least 0
     - ns
     - 14.06
     - 17.92
     - 21.48
     - 12.74
     - schematic
   * - phase_gap_ph_p2
     - at least 0
     - ns
     - 1013
     - 1017
     - 1020
     - 1012
     - schematic
   * - phase_gap_p2_p1
     - at least 0
     - ns
     - 14.2
     - 18.14
     - 21.73
     - 12.84
     - schematic
   * - wakeup_early
     - at most 50
     - us
     - 40.04
     - 43.04
     - 44.04
     - 30.04
     - extracted kernel, other blocks schematic
   * - wakeup_slow_hot_nominal
     - at most 50
     - us
     -
     -
     - 43.04
     -
     - extracted kernel, other blocks schematic
   * - powerup_ready_error
     - at most 0.5
     - %
     - 0.05614
     - 0.07215
     - 0.02441
     - 0.007866
     - extracted kernel, other blocks schematic
   * - ota_bias_startup
     - at most 10
     - us
     - 2.493
     - 3.435
     - 3.39
     - 2.045
     - schematic
   * - ota_gm
     - at least 0.8, at most 1.25
     -
     - 0.9981
     - 0.9245
     - 0.9511
     - 1.178
     - schematic
   * - bias_current_tt
     - at least 110, at most 140
     - nA
     - 123.5
     -
     -
     -
     - schematic
   * - bias_current_slow
     - at least 92.6
     - nA
     -
     - 124.5
     -
     -
     - schematic
   * - bias_current_fast
     - at most 246.8
     - nA
     -
     -
     -
     - 104
     - schematic
   * - core_vgs_b
     - at least 148
     - mV
     -
     -
     -
     - 159.1
     - schematic
   * - settle_main
     - at most 50
     - uV
     - 4.4
     - 13.2
     - 12.5
     - 0.1
     - extracted kernel, other blocks schematic
   * - settle_wake
     - at most 50
     - uV
     - 4.9
     - 8.5
     - 12.9
     - 1.1
     - extracted kernel, other blocks schematic
   * - settle_powerup
     - at most 100
     - uV
     - 1.7
     - 3.3
     - 5.3
     - 1.4
     - extracted kernel, other blocks schematic
   * - settle_line_low
     - at most 50
     - uV
     - 23.8
     - 42.2
     - 31.7
     - 1.6
     - extracted kernel, other blocks schematic
   * - settle_line_high
     - at most 50
     - uV
     - 20.7
     - 20.1
     - 40.6
     - 4.7
     - extracted kernel, other blocks schematic
   * - settle_drift
     - at most 10
     - uV
     - 5.5
     - 7.8
     -
     - 4.5
     - extracted kernel with its bias blocks and phase generator, frames from sources
   * - settle_trim
     - at most 10
     - uV
     - 6 (worst of 10)
     -
     -
     -
     - extracted kernel with its bias blocks and phase generator, frames from sources

The flow's power report for the sequencer at tt and 1 MHz, with the typical Liberty and activity
from 64 cycles of the routed netlist after ready in Icarus, is 0.85 uW (0.70 uA at 1.2 V, ``make
flow`` on the tree of commit bab2901). The
clock tree takes 0.27 uW of it. The gate-level netlist without a clock tree, simulated as
transistors in tb/active.py, draws 0.234 uA at tt beside 1.932 uA for the analog blocks, which
include the charge of the sequencer's clock pins (``make records``, signoff sim of tb/active.py on
the tree of commit 5dc9d1a). The Liberty figure is three times the transistor figure, and with it
in place of the gate-level one the active current would read 2.64 uA, above the specification's
2.5 uA. The difference between the two views has not been traced.

Unmet and not run
-----------------

- noise (stretch): 310.3, 292.5, 345.8 and 342.1 uVrms at tt, slow_cold, slow_hot and fast_hot
  against 60 uVrms (CI run of commit f11d3d8, extracted kernel, other blocks schematic).
- p1_settling_a at slow_hot: core node A moves 28.3 uV over the last 100 ns of the sample
  against 20 uV. It is met at the other three corners, and stands in signoff/pending.
- The flow's DRC is the kit's deck without its density rules, which the sequencer's block alone
  cannot meet. Density and fill are left to the chip.
- The mismatch spread comes from the model only. No 100-sample transistor run was made.
- The block testbenches were run once at the crossings of the corners, and the main testbench
  at tt and ff at 70 C and 1.08 V, outside CI (README).
