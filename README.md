# Sparo

Sparo is a duty-cycled voltage reference of about 400 mV for a SAR ADC, on IHP SG13G2. It is a
switched-capacitor gate-source reference. An NMOS core is sampled at two current densities once in
every 16-cycle frame, and capacitor ratios set both the temperature coefficient and the value:

    Vref = (C1/C3)(VGS_A - VGS_B) + (C2/C3) VGS_A

C1 (PTAT) and C2 (CTAT) are trimmed by two 3-bit codes and C3 (value) by a 6-bit code. The result
is held on a 30 pF hold capacitor that the ADC samples. A SystemVerilog sequencer wakes the circuit,
runs the frame and raises ready. Every analog block is transistor-level SPICE on the kit's devices,
and the sequencer runs inside ngspice through d_cosim and Icarus.

## Block diagram

```
              en  clk  codes                               ready
               |   |     |                                   ^
          +----v---v-----v-----------------------------------+---+
          | sparo_pins: HV en buffer, header -> vdd_gated,       |
          | rail-good reset, pin buffers, drivers, HV clamps     |
          +--+---------+---------------------+-----------------+-+
             | reset_n | clk_buf             | kick boost      | codes
             v         v                     | core_on sample  |
          +--------------------+             | hold            |
          | sparo_seq (RTL,    |-------------+                 |
          | d_cosim)           |             |                 |
          +--------------------+    +--------v---------+       |
                                    | sparo_phases     |       |
                                    | p1 p1e p2 ph     |       |
                                    | leg_on           |       |
                                    +--------+---------+       |
                                             | phases          |
   +------------+ pbias  +------------+ A,B  v                 v
   | sparo_bias |------->| sparo_core |---->+-------------------+      +----------+
   | (bias_ok)  | pcasc  | leg A, B   |     | sparo_scnet       |----->| 30 pF    |--> vref
   +------------+        +------------+     | C1 C2 C3, switches|      | hold     |
                                            +----+---------^----+      +----------+
   +---------------+ obias +------------+     X  |         | out
   | sparo_otabias |------>| sparo_ota  |<-------+         |
   | (gm by rppd)  | ocasc | (boost)    |------------------+
   +---------------+       +------------+
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| en | in | high runs, low powers down |
| clk | in | 1 MHz |
| ptat_code[2:0] | in | C1, coarse temperature coefficient |
| ctat_code[2:0] | in | C2, fine temperature coefficient |
| value_code[5:0] | in | C3, value |
| vref | out | hold capacitor, high impedance in power-down |
| ready | out | high once Vref has settled after wake-up |

The ADC must connect to vref only while the hold loop is open: for 1 us in cycle 15, just after a
hold end, in every second frame counted from the rising edge of ready. The 1 pF ADC input then
takes a fixed share (1/31) of the hold charge, and Vref is back within 1 mV at the hold end 31 us
later, before the next connection.

## Frame

A frame is 16 cycles of the 1 MHz clock. The sequencer gives core_on, sample and hold on one
clock edge, and the phase generator turns them into non-overlapping phases.

| Cycle | leg A | p1e, p1 | p2 | ph | Action |
|---|---|---|---|---|---|
| 0 and 1 | on | 1 | 0 | 0 | sample: C1 and C2 on node A, X auto-zeroed, C3 reset |
| 2 | off | 0 | 1 | 0 | transfer: the OTA settles on C3 |
| 3 to 14 | off | 0 | 1 | 1 | hold: the OTA drives the hold capacitor, Vref is read where ph falls |
| 15 | on | 0 | 1 | 0 | node A settles, the ADC may connect |

Leg A's gates are held on capacitors while leg A is on, so that its switching cannot move the
shared bias under it. The OTA takes its bias from a block of its own, which nothing else loads, so
the switching of leg A cannot move the OTA's current, and with it the level of X, between the
auto-zero and the hold end. That block is a weak-inversion beta multiplier whose rppd resistor
sets the OTA's gm, so the hold loop keeps its speed over process, supply and temperature.

## Start-up

The bias block starts itself whenever its loop is dead, on any supply ramp, and raises bias_ok
once its loop carries about half of its unit current. The sequencer's reset is released only when
en, the logic rail's good signal and bias_ok are all high, so ready cannot rise before the bias
runs. kick is held high while the sequencer is in reset, so the held gates of leg A follow the
shared bias as it starts. The OTA's bias starts itself in the same way, within about 2.5 us of
enable at tt, before the bias block raises bias_ok. It is low for the two or three cycles of the reset
synchroniser after the release, and high again through cycles 0 to 3 of frame 0. bias_ok has
settled before the release, so the gates are frozen at the settled bias in that gap.

## Drawn kernel

sparo_core, sparo_scnet and sparo_ota sit in one subcircuit, sparo_kernel, which
layout/sparo_kernel.py draws from the kit's PCells into build/layout/sparo_kernel.gds. The twelve
core units stand in one common-centroid row with dummies at both ends, and C1, C2 and C3 form one
25 by 25 common-centroid array of unit cells. signoff/sparo_kernel.toml judges its DRC, LVS and
extraction (capacitance only), and every whole-circuit testbench of signoff/sparo.toml simulates
its extracted netlist. The OTA's bias nets obias and ocasc have an empty routing track and trunk
column on each side, because the extracted coupling from boost and out onto them moved the OTA's
current between the auto-zero and the hold end. layout/check_rules.py measures the kit's rules LU.b
and the wide-line spacing on the drawn GDS. doc/layout.png is made by layout/plot_layout.py.

![Drawn kernel](doc/layout.png)

## Results

Every figure in the first table comes from the schematic, from one run of
`signoff run signoff/sparo.toml` inside `.ci/run` on a fresh clone of commit 368287e with an
empty HOME. Its verdict was SIGNOFF OPEN, with 44 of 50 rows passed and the six rows of the
model, the sequencer's bench and the flow open because they are not built yet. The run took
4493 s of wall time on 8 cores, against a budget of 30 minutes that is not met (the drift and
trim points take most of it). The five rows that repeated locked rows at tt have since been
removed from signoff/sparo.toml, because the locked rows are now met at every corner. The table
is made from that run's values.csv by doc/results_table.py. trim_range gives the worst of ten mismatch samples at tt. Rows below
phase_gap_p2_p1 are this project's own, and a row judged at one corner only shows that corner. A
row that misses its limit at any corner is listed in signoff/pending with its cause.

The kernel is drawn and signed off on its own (signoff/sparo_kernel.toml, SIGNOFF PASS with DRC,
LVS and its row vx_margin on the extracted netlist: 216.4, 211.5 and 227.9 mV at tt, slow_cold
and fast_hot in the same run). The whole-circuit testbenches still simulate its schematic, for the reason given
under Extracted kernel below.

| Row | Limit | Unit | tt | slow_cold | fast_hot | Source |
| --- | --- | --- | --- | --- | --- | --- |
| vref_typical | at least 392, at most 408 | mV | 400.5 |  |  | schematic |
| vref_corners | at least 360, at most 440 | mV | 400.5 | 406.4 | 382.8 | schematic |
| wakeup | at most 50 | us | 39.51 | 43.51 | 44.51 | schematic |
| recovery | at most 1 | mV | 0.1634 | 0.1271 | 0.3896 | schematic |
| active_current | at most 2.5 | uA | 1.928 |  |  | schematic |
| powerdown_current | at most 50 | nA |  |  | 2.019 | schematic |
| line_regulation | at most 1 | %/V | 0.5147 | 0.4255 | 0.3012 | schematic |
| drift | at most 60 | ppm/C | 25.36 | 34.33 | 46.21 | schematic |
| drift_stretch | at most 30 (stretch) | ppm/C | 25.36 | 34.33 | 46.21 | schematic |
| trim_range | at least 0.5 | LSB | 2.155 (worst of 10) |  |  | schematic |
| model_agreement | at most 1.5 | mV |  |  |  | not built yet |
| noise | at most 60 (stretch) | uVrms | 309.8 | 300 | 352.8 | schematic |
| ota_phase_margin | at least 60 | deg | 90.1 | 90.96 | 89.71 | schematic |
| ota_phase_margin_boost | at least 60 | deg | 89.85 | 93.05 | 86.47 | schematic |
| bias_startup | at most 10 | us | 6.131 | 4.221 | 3.432 | schematic |
| sequencer_bench | at most 0 |  |  |  |  | not built yet |
| sequencer_unknown | at most 0 |  |  |  |  | not built yet |
| flow_violations | at most 0 |  |  |  |  | not built yet |
| flow_setup_slack | at least 0 | ns |  |  |  | not built yet |
| flow_hold_slack | at least 0 | ns |  |  |  | not built yet |
| cosim_order | at most 0 |  | 0 | 0 | 0 | configured |
| ready_error | at most 0.5 | % | 0.02904 | 0.01745 | 0.02693 | schematic |
| reset_order | at least 0 | ns | 6418 | 10283 | 10595 | schematic |
| adc_capture | at most 0.25 | % | 0.01173 | 0.006683 | 0.01722 | schematic |
| p1_settling_a | at most 20 | uV | 0.3 | 0.1 | 1.1 | schematic |
| p1_settling_x | at most 20 | uV | 3.6 | 1.5 | 5.7 | schematic |
| ota_gain_vx | at least 60 | dB | 75.63 | 79.91 | 63.04 | schematic |
| ota_gain_vref | at least 60 | dB | 75.76 | 79.9 | 64.02 | schematic |
| ota_headroom | at least 50 | mV | 155.2 | 169 | 99.9 | schematic |
| phase_gap_p1e_p1 | at least 0 | ns | 14.98 | 18.15 | 13.87 | schematic |
| phase_gap_p1_p2 | at least 0 | ns | 14.12 | 17.99 | 12.8 | schematic |
| phase_gap_ph_p2 | at least 0 | ns | 1014 | 1017 | 1012 | schematic |
| phase_gap_p2_p1 | at least 0 | ns | 14.21 | 18.15 | 12.86 | schematic |
| phase_gap_leg_track | at least 30 | ns | 74.53 | 98.46 | 64.88 | schematic |
| wakeup_early | at most 50 | us | 40.04 | 44.04 | 44.04 | schematic |
| powerup_ready_error | at most 0.5 | % | 0.02372 | 0.01225 | 0.04014 | schematic |
| bias_current_tt | at least 110, at most 140 | nA | 123.4 |  |  | schematic |
| bias_current_slow | at least 92.6 | nA |  | 124.5 |  | schematic |
| bias_current_fast | at most 246.8 | nA |  |  | 103.8 | schematic |
| core_vgs_b | at least 148 | mV |  |  | 159.1 | schematic |
| settle_main | at most 50 | uV | 10.3 | 3.4 | 9.8 | schematic |
| settle_wake | at most 50 | uV | 8.4 | 16 | 9.8 | schematic |
| settle_powerup | at most 100 | uV | 0.7 | 8.6 | 0.4 | schematic |
| settle_line_low | at most 50 | uV | 12.5 | 0.3 | 16.3 | schematic |
| settle_line_high | at most 50 | uV | 2 | 5.7 | 1.7 | schematic |
| settle_drift | at most 10 | uV | 1.4 | 4.9 | 1.2 | schematic |
| settle_trim | at most 10 | uV | 1.3 (worst of 10) |  |  | schematic |

### Extracted kernel

The whole-circuit testbenches were also run on the kernel's extracted netlist, one `signoff sim`
for each testbench and corner on the tree of commit 2e36bd5, where signoff/sparo.toml listed the
kernel with its layout. Every row below was met there, except the drift rows at tt and slow_cold.
Those points at 70 C did not settle (last steps of 38.0 and 155.4 uV against 10), so the drift
testbench gave no figure. That is why the table above still comes from the schematic.

| Row | Unit | tt | slow_cold | fast_hot |
| --- | --- | --- | --- | --- |
| vref_corners | mV | 397.86 | 404.69 | 379.48 |
| wakeup | us | 40.51 | 44.51 | 43.51 |
| wakeup_early | us | 40.04 | 44.04 | 43.04 |
| recovery | mV | 0.199 | 0.137 | 0.459 |
| ready_error | % | 0.0838 | 0.134 | 0.0421 |
| adc_capture | % | 0.0231 | 0.0166 | 0.0297 |
| line_regulation | %/V | 0.110 | 0.278 | 0.123 |
| powerup_ready_error | % | 0.0974 | 0.152 | 0.0466 |
| powerdown_current | nA | 0.150 | 0.0449 | 1.849 |
| active_current | uA | 1.946 |  |  |
| drift | ppm/C | no figure | no figure | 27.92 |
| noise (stretch) | uVrms | 310.9 | 301.3 | 353.3 |
| settle_main | uV | 19.4 | 36.9 | 20.5 |
| settle_wake | uV | 24.4 | 35.0 | 22.8 |
| settle_line_low, settle_line_high | uV | 26.3, 29.2 | 39.6, 8.0 | 23.0, 42.1 |
| settle_powerup | uV | 3.5 | 11.2 | 7.1 |
| settle_drift | uV | no figure | no figure | 10.0 |

## Crossing corners

The block testbenches are also run at four corners where the ranges of the locked corners cross.
In slow_cold_bcs (ss, 0 C, 1.08 V) and fast_hot_wcs (ff, 70 C, 1.32 V), the resistors, capacitors
and HBTs are taken from the other end of their range (bcs and wcs), so the passives work against
the transistors. fast_hot_low is ff at 70 C and 1.08 V, and slow_cold_high is ss at 0 C and
1.32 V, each with the passives of its locked corner. signoff/crossings.toml adds these corners to
signoff/sparo.toml, and signoff/crossings_kernel.toml adds them to signoff/sparo_kernel.toml for
the kernel testbench. CI does not run either file.

Every figure below comes from the schematic, from one run of `signoff sim` for each testbench and
corner on commit 9f22392, for example `signoff sim signoff/crossings.toml bias --corner
slow_cold_bcs --schematic` and `signoff sim signoff/crossings_kernel.toml kernel --corner
fast_hot_low --schematic`. All 24 runs finished. The extracted kernel was not simulated at these
corners.

| Bench.row | Limit | Unit | slow_cold_bcs | fast_hot_wcs | fast_hot_low | slow_cold_high |
| --- | --- | --- | --- | --- | --- | --- |
| bias.bias_startup | at most 10 | us | 4.077 met | 4.741 met | 4.872 met | 6.524 met |
| bias.bias_current_tt | at least 110, at most 140 | nA | 124.5 met | 103.8 missed | 103.1 missed | 125.4 met |
| bias.bias_current_slow | at least 92.6 | nA | 124.5 met | 103.8 met | 103.1 met | 125.4 met |
| bias.bias_current_fast | at most 246.8 | nA | 124.5 met | 103.8 met | 103.1 met | 125.4 met |
| bias.core_vgs_b | at least 148 | mV | 371.3 met | 159.1 met | 158.8 met | 371.6 met |
| ota.ota_phase_margin | at least 60 | deg | 90.91 met | 89.81 met | 89.86 met | 90.09 met |
| ota.ota_phase_margin_boost | at least 60 | deg | 92.82 met | 87.17 met | 87.02 met | 89.98 met |
| ota.ota_gain_vx | at least 60 | dB | 79.91 met | 63.04 met | 62.93 met | 80.49 met |
| ota.ota_gain_vref | at least 60 | dB | 79.9 met | 64.02 met | 63.84 met | 80.37 met |
| ota.ota_headroom | at least 50 | mV | 169 met | 99.9 met | 99.62 met | 169.1 met |
| phases.phase_gap_p1e_p1 | at least 0 | ns | 17.5 met | 14.37 met | 16.99 met | 13.62 met |
| phases.phase_gap_p1_p2 | at least 0 | ns | 16.93 met | 13.44 met | 15.62 met | 13.22 met |
| phases.phase_gap_ph_p2 | at least 0 | ns | 1016 met | 1013 met | 1015 met | 1012 met |
| phases.phase_gap_p2_p1 | at least 0 | ns | 17.05 met | 13.51 met | 15.7 met | 13.34 met |
| cosim.cosim_order | at most 0 |  | 0 met | 0 met | 0 met | 0 met |
| powerup.powerup_ready_error | at most 0.5 | % | 0.02101 met | 0.03112 met | 0.02596 met | 0.007055 met |
| powerup.settle_powerup | at most 100 | uV | 1.2 met | 2 met | 1 met | 2.5 met |
| kernel.vx_margin | at least 50 | mV | 211.5 met | 227.9 met | 227.9 met | 211.5 met |

Note that `--corner` judges every row of a testbench at the named corner in place of its own
corners, so bias_current_tt, which holds the typical current at tt, is judged here as well. It is
missed at both fast crossings with 103.8 and 103.1 nA, close to the 103.8 nA of fast_hot itself,
where bias_current_fast applies. bias_current_slow and bias_current_fast are met at every
crossing. cosim_order reads the same edges at every corner because tb/seq_cosim.spice holds only
the sequencer and its bridges. No row covers it, but at slow_cold_high the bias testbench printed
bias_ok rising 0.69 us before the unit current last entered its 10% band (bias_ok_delay_us =
-0.689), and 1.09 us before it on the supply ramp (ramp_ok_delay_us = -1.086).

### Slow devices at 70 C

The corner slow_hot of signoff/crossings.toml is ss at 70 C and 1.08 V with the passives of
slow_cold, where the bias current is lowest. tb/main.spice there on the schematic
(`signoff sim signoff/crossings.toml main --corner slow_hot --schematic` on commit 2e36bd5) met
every row but recovery, which read 1.50 mV against at most 1 mV. Vref settled at 407.10 mV with a
step of 15.8 uV, and wake-up took 44.5 us. The same run on the extracted kernel gave no figure,
because its last two hold ends before the first load differed by 410 uV. Both are listed in
signoff/pending. tb/bias.spice there gave a unit current of 66.8 nA, 0.54 of typical, against the
124.5 nA of slow_cold, so the bias loop's fall with temperature is the cause to mend.

## Running

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with d_cosim and Icarus (ivlng), Icarus
Verilog, Yosys, Python 3 with pytest, a Python with KLayout's module (`$PYTHON_EXE`), and
`signoff`, the sign-off command of this workplace, which judges every figure against the
specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failure is listed in signoff/pending.

Draw the kernel and measure the own rules on it:

    make layout layout-rules

Run the main testbench at the typical corner:

    make sim-main

Run the tests of the project's own measurements:

    make test

`.ci/run` builds the sequencer, checks the committed gate-level netlist against its generator,
draws the kernel and measures the own rules on it, runs the tests, and then
`signoff run signoff/sparo_kernel.toml` and `signoff run signoff/sparo.toml` over every corner.

## Files

| Path | Content |
|---|---|
| spice/ | one subcircuit per block, the kernel spice/sparo_kernel.spice and the top level spice/sparo.spice |
| spice/sparo_seq_gates.spice | the sequencer's gate-level netlist, generated by `make gates` |
| rtl/sparo_seq.sv | wake-up sequencer |
| synth/ | synthesis script for the gate-level netlist |
| layout/ | the kernel's drawing script, the own rule measurement and the layout picture's script |
| tb/ | testbenches and the command benches for active current, drift, trim and noise |
| tests/ | tests of the measurement code, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | sign-off configurations, the specification's locked limits and the pending list |
| doc/ | design review, failure log, the layout picture and the script that makes the results table |
