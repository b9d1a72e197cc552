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

Set the codes while en is low, and hold them while en is high. The sequencer does not read the
codes, so ready stays high through a change made while en is high, and the hold ends that follow
it have not settled.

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
| 2 and 3 | off | 0 | 1 | 0 | transfer: the OTA settles on C3, and node B on C1 |
| 4 to 14 | off | 0 | 1 | 1 | hold: the OTA drives the hold capacitor, Vref is read where ph falls |
| 15 | on | 0 | 1 | 0 | node A settles, the ADC may connect |

The transfer takes two cycles because node B, which takes C1's charge, is a diode at leg B's low
current, about half of its typical value at ss and 70 C. Node B and the OTA's output must have
settled before the hold closes, because the hold loop at normal bias cannot remove within one hold
what the transfer leaves.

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
enable at tt, before the bias block raises bias_ok. The OTA runs at four times its current (boost)
through frames 0 and 1. Boost ends with the hold of frame 1, a cycle before the sample of frame 2,
because its fall kicks the OTA's bias through the drawn kernel's wiring, and that kick must settle
before the auto-zero. It is low for the two or three cycles of the reset
synchroniser after the release, and high again through cycles 0 to 3 of frame 0. bias_ok has
settled before the release, so the gates are frozen at the settled bias in that gap.

## Drawn kernel

sparo_core, sparo_scnet and sparo_ota sit in one subcircuit, sparo_kernel, which
layout/sparo_kernel.py draws from the kit's PCells into build/layout/sparo_kernel.gds. The twelve
core units stand in one common-centroid row with dummies at both ends, and C1, C2 and C3 form one
25 by 25 common-centroid array of unit cells. signoff/sparo_kernel.toml judges its DRC, LVS and
extraction (capacitance only), and every whole-circuit testbench of signoff/sparo.toml simulates
its extracted netlist. Magic writes each unit cell as its own cap_cmim, with the kit's 55 mohm in
series, and with 625 of them on X the simulated Vref wandered by up to 10 uV from frame to frame.
`make extract` runs `signoff extract` and layout/merge_units.py, which writes each group of units
that share both nets as one cap_cmim of the summed area. signoff checks that netlist against the
schematic and simulates it (doc/failures.rst, Unit capacitors in the extracted netlist). The OTA's bias nets obias and ocasc have an empty routing track and trunk
column on each side, because the extracted coupling from boost and out onto them moved the OTA's
current between the auto-zero and the hold end. layout/check_rules.py measures the kit's rules LU.b
and the wide-line spacing on the drawn GDS. doc/layout.png is made by layout/plot_layout.py.

![Drawn kernel](doc/layout.png)

## Model

model/ holds a Python model of Sparo (model/sparo_model.py) and the command testbench that fits
it (model/bench.py). At each corner the testbench runs, through the sign-off header and netlist,
the core pair over temperature, the OTA testbench at 0, 35 and 70 C, and the drawn kernel's
frames at the same temperatures with the hold loop open and closed. The model fits a VGS law to
each core leg, carries the ratios of the three codes, the residual charge on X and the OTA's gain
from those runs, and takes the hold loop's share from the closed-loop frames. It then computes the
corner's trim codes from two of its own points at 0 and 70 C. At tt the testbench also reads the
whole circuit at five temperatures with those codes and prints the worst difference as
model.vref_error_mv. Every figure whose name starts with model_ comes from the model. In the
signoff sim run of the model testbench at tt on the tree of commit bab2901 (`make records`) it
read 0.064 mV against 1.5 mV, with the model 0.011 to 0.064 mV below the whole circuit at each of
the five temperatures. The kernel's frames start every node
from zero, as the whole-circuit points do, because the hold end depended on the starting state on
the unmerged netlist (doc/failures.rst, Kernel hold end set by its starting state).

tb/drift.py and tb/trim.py compute their codes with the same function, model.codes_from_points,
from two kernel points at 0 and 70 C with mid codes. A kernel point simulates the drawn kernel with
the bias, the OTA's bias and the phase generator, driven by sources that repeat the sequencer's
frames, and reads seven hold ends. It takes about a quarter of the time of a whole-circuit point.
tb/drift.py then reads the kernel at five temperatures with the computed codes, and at tt the
model testbench reads the whole circuit at the same five temperatures with the same codes. In the
CI run of commit f11d3d8 the kernel points read 36 to 45 uV above the whole circuit there.

`make records` runs the model testbench and the noise estimate at the four corners and the main
and active testbenches at tt, each through `signoff sim` into build/records/, and `make plots` draws
the datasheet's plots from what those runs printed (doc/plots.py). `make spread` draws 100
mismatch samples from the tt model, with the core pair's mismatch estimated from the ten samples
of the last signoff run's trim testbench, and `make spectrum` writes the noise spectrum at Vref
(model/spread.py and model/spectrum.py, each into doc/ as a CSV and a PNG). doc/datasheet.rst is
the datasheet.

## Testbenches

tb/main.spice wakes the whole circuit and connects the ADC's 1 pF sampler in every permitted frame
from the first after ready (frames 2, 4 and 6), as it is used. Every hold end at least 30 us after
a connection is read against the settled value, which is the last hold end of the run, five
load-free frames after the last connection, and counts only when it moved by at most 50 uV from
the one before. Wake-up is read against the same value over every hold end that does not follow a
connection by less than 30 us. tb/wake.spice runs the same body with enable 30 ns before a clock
edge and without the ADC, and stops six hold ends after enable. The model's whole-circuit points
read six hold ends, the drift and trim points seven on the kernel, and each gives a figure only
when its last two lie within 10 uV. The whole-circuit runs cap the transient step at 10 ns, which
moved a point at tt and 35 C on the extracted kernel by 1 uV against 5 ns (point decks run by hand
during the change that became commit aeaf32f).

## Sequencer bench and flow

tb/seq_bench.sv checks the sequencer in Icarus against a cycle-level model of the frame table on
every clock cycle, for at least four frames after ready. It starts once from unknown state, and
fails on any output that is X or Z after reset, releases reset at eight phases of the clock, and
applies a reset in every cycle of frames 0 to 3 and one that comes back during a frame.
tb/seq_bench.py compiles and runs it for signoff (bench seq). Run it with `make seq-bench`.

flow/run_flow.py runs the kit's stock OpenROAD flow on the sequencer (flow/config.mk, with
CORNERS of slow and fast, a 5 % derate in flow/sparo_seq.sdc), counts the routing and DRC
violations, times the final netlist and parasitics in OpenSTA at the slow and fast corners one at a
time, and reports the power at tt and 1 MHz from 64 cycles of the routed netlist in Icarus (bench
flow). Run it with `make flow`. The DRC count uses the kit's KLayout deck without its density
rules, because the sequencer's 95 um block alone cannot meet the fill densities (15 density and
fill-coverage errors with them). Density and fill are left to the chip.

## Results

Every figure in the first table comes from one run of `signoff run signoff/sparo.toml` inside
`.ci/run` on a fresh clone of commit f11d3d8 with an empty HOME. Its verdict was SIGNOFF OPEN: every
row that gates is met except p1_settling_a at slow_hot, which stands in signoff/pending. The run
took 2568 s of wall time on 8 cores, against the plan's 30 minutes. All three planted faults of
signoff/sparo.toml were caught. The whole-circuit testbenches simulate the drawn kernel from its
extracted netlist, with its unit capacitors merged, and the other blocks from their schematics. The
drift and trim testbenches read the extracted kernel with its bias blocks and phase generator, the
block testbenches simulate schematics, and model_agreement sets the model against the whole circuit.
The table is made from that run's values.csv by doc/results_table.py. trim_range gives the worst of
ten mismatch samples at tt. Rows below flow_hold_slack are this project's own, and a blank cell is a
corner at which the row is not judged.

The drift testbench computed codes 4, 4 and 32 at tt, 3, 4 and 32 at slow_cold and 3, 4 and 23 at
fast_hot. The stretch row drift_stretch is met at the three corners of the drift row, with
29.16 ppm/C at slow_cold against 30. The stretch row noise is missed and stands in signoff/pending.

The kernel is drawn and signed off on its own (signoff/sparo_kernel.toml, SIGNOFF PASS with DRC,
LVS and its row vx_margin on the extracted netlist: 216.2, 210.4, 239.8 and 229.0 mV at tt,
slow_cold, slow_hot and fast_hot in the same run).

| Row | Limit | Unit | tt | slow_cold | slow_hot | fast_hot | Source |
| --- | --- | --- | --- | --- | --- | --- | --- |
| vref_typical | at least 392, at most 408 | mV | 399.7 |  |  |  | extracted kernel, other blocks schematic |
| vref_corners | at least 360, at most 440 | mV | 399.7 | 404.9 | 405.6 | 383.8 | extracted kernel, other blocks schematic |
| wakeup | at most 50 | us | 40.51 | 43.51 | 43.51 | 30.51 | extracted kernel, other blocks schematic |
| recovery | at most 1 | mV | 0.2493 | 0.4709 | 0.4606 | 0.0834 | extracted kernel, other blocks schematic |
| active_current | at most 2.5 | uA | 2.166 |  |  |  | extracted kernel, other blocks schematic |
| powerdown_current | at most 50 | nA |  |  |  | 7.056 | extracted kernel, other blocks schematic |
| line_regulation | at most 1 | %/V | 0.104 | 0.2475 | 0.1779 | 0.1254 | extracted kernel, other blocks schematic |
| drift | at most 60 | ppm/C | 21.68 | 29.16 |  | 22 | extracted kernel with its bias blocks and phase generator, frames from sources |
| drift_stretch | at most 30 (stretch) | ppm/C | 21.68 | 29.16 |  | 22 | extracted kernel with its bias blocks and phase generator, frames from sources |
| trim_range | at least 0.5 | LSB | 1.767 (worst of 10) |  |  |  | extracted kernel with its bias blocks and phase generator, frames from sources |
| model_agreement | at most 1.5 | mV | 0.0641 |  |  |  | model against the extracted kernel, other blocks schematic |
| noise | at most 60 (stretch) | uVrms | 310.3 | 292.5 | 345.8 | 342.1 | extracted kernel, other blocks schematic |
| ota_phase_margin | at least 60 | deg | 90.1 | 90.74 | 90.56 | 89.76 | schematic |
| ota_phase_margin_boost | at least 60 | deg | 89.87 | 92.28 | 91.47 | 86.98 | schematic |
| bias_startup | at most 10 | us | 4.635 | 3.174 | 7.879 | 4.574 | schematic |
| sequencer_bench | at most 0 |  | 0 |  |  |  | RTL in Icarus |
| sequencer_unknown | at most 0 |  | 0 |  |  |  | RTL in Icarus |
| flow_violations | at most 0 |  | 0 |  |  |  | routed sequencer of the stock flow |
| flow_setup_slack | at least 0 | ns | 19.63 |  |  |  | routed sequencer of the stock flow |
| flow_hold_slack | at least 0 | ns | 0.1041 |  |  |  | routed sequencer of the stock flow |
| cosim_order | at most 0 |  | 0 | 0 | 0 | 0 | configured |
| ready_error | at most 0.5 | % | 0.04541 | 0.06332 | 0.0321 | 0.007556 | extracted kernel, other blocks schematic |
| reset_order | at least 0 | ns | 6540 | 9623 | 10441 | 12676 | extracted kernel, other blocks schematic |
| adc_capture | at most 0.25 | % | 0.02065 | 0.01434 | 0.01377 | 0.02722 | extracted kernel, other blocks schematic |
| p1_settling_a | at most 20 | uV | 0.4 | 0.3 | 28.3 | 0.8 | extracted kernel, other blocks schematic |
| p1_settling_x | at most 20 | uV | 0.2 | 2.4 | 1.1 | 1.3 | extracted kernel, other blocks schematic |
| ota_gain_vx | at least 60 | dB | 75.95 | 79.91 | 74.29 | 66.61 | schematic |
| ota_gain_vref | at least 60 | dB | 76.1 | 79.88 | 74.26 | 67.46 | schematic |
| ota_headroom | at least 50 | mV | 155.4 | 168.9 | 167.4 | 117.4 | schematic |
| phase_gap_p1e_p1 | at least 0 | ns | 14.98 | 18.15 | 22.03 | 13.87 | schematic |
| phase_gap_p1_p2 | at least 0 | ns | 14.06 | 17.92 | 21.48 | 12.74 | schematic |
| phase_gap_ph_p2 | at least 0 | ns | 1013 | 1017 | 1020 | 1012 | schematic |
| phase_gap_p2_p1 | at least 0 | ns | 14.2 | 18.14 | 21.73 | 12.84 | schematic |
| wakeup_early | at most 50 | us | 40.04 | 43.04 | 44.04 | 30.04 | extracted kernel, other blocks schematic |
| wakeup_slow_hot_nominal | at most 50 | us |  |  | 43.04 |  | extracted kernel, other blocks schematic |
| powerup_ready_error | at most 0.5 | % | 0.05614 | 0.07215 | 0.02441 | 0.007866 | extracted kernel, other blocks schematic |
| ota_bias_startup | at most 10 | us | 2.493 | 3.435 | 3.39 | 2.045 | schematic |
| ota_gm | at least 0.8, at most 1.25 |  | 0.9981 | 0.9245 | 0.9511 | 1.178 | schematic |
| bias_current_tt | at least 110, at most 140 | nA | 123.5 |  |  |  | schematic |
| bias_current_slow | at least 92.6 | nA |  | 124.5 |  |  | schematic |
| bias_current_fast | at most 246.8 | nA |  |  |  | 104 | schematic |
| core_vgs_b | at least 148 | mV |  |  |  | 159.1 | schematic |
| settle_main | at most 50 | uV | 4.4 | 13.2 | 12.5 | 0.1 | extracted kernel, other blocks schematic |
| settle_wake | at most 50 | uV | 4.9 | 8.5 | 12.9 | 1.1 | extracted kernel, other blocks schematic |
| settle_powerup | at most 100 | uV | 1.7 | 3.3 | 5.3 | 1.4 | extracted kernel, other blocks schematic |
| settle_line_low | at most 50 | uV | 23.8 | 42.2 | 31.7 | 1.6 | extracted kernel, other blocks schematic |
| settle_line_high | at most 50 | uV | 20.7 | 20.1 | 40.6 | 4.7 | extracted kernel, other blocks schematic |
| settle_drift | at most 10 | uV | 5.5 | 7.8 |  | 4.5 | extracted kernel with its bias blocks and phase generator, frames from sources |
| settle_trim | at most 10 | uV | 6 (worst of 10) |  |  |  | extracted kernel with its bias blocks and phase generator, frames from sources |

## Crossing corners

The block testbenches are also run at four corners where the ranges of the locked corners cross.
In slow_cold_bcs (ss, 0 C, 1.08 V) and fast_hot_wcs (ff, 70 C, 1.32 V), the resistors, capacitors
and HBTs are taken from the other end of their range (bcs and wcs), so the passives work against
the transistors. fast_hot_low is ff at 70 C and 1.08 V, and slow_cold_high is ss at 0 C and
1.32 V, each with the passives of its locked corner. signoff/crossings.toml adds these corners to
signoff/sparo.toml, and signoff/crossings_kernel.toml adds them to signoff/sparo_kernel.toml for
the kernel testbench. CI does not run either file.

Every figure below comes from one run of `signoff sim` on the tree of commit bab2901, for example
`signoff sim signoff/crossings.toml bias ota phases cosim powerup --corner slow_cold_bcs,...` and
`signoff sim signoff/crossings_kernel.toml kernel --corner fast_hot_low,...`. The power-up
testbench and the kernel testbench simulate the extracted kernel, and the other testbenches their
blocks' schematics. All 24 runs finished.

| Bench.row | Limit | Unit | slow_cold_bcs | fast_hot_wcs | fast_hot_low | slow_cold_high |
| --- | --- | --- | --- | --- | --- | --- |
| bias.bias_startup | at most 10 | us | 2.735 met | 2.697 met | 1.376 met | 5.25 met |
| bias.ota_bias_startup | at most 10 | us | 2.733 met | 2.398 met | 2.085 met | 2.475 met |
| bias.bias_current_tt | at least 110, at most 140 | nA | 124.5 met | 104 missed | 103.3 missed | 125.5 met |
| bias.bias_current_slow | at least 92.6 | nA | 124.5 met | 104 met | 103.3 met | 125.5 met |
| bias.bias_current_fast | at most 246.8 | nA | 124.5 met | 104 met | 103.3 met | 125.5 met |
| bias.core_vgs_b | at least 148 | mV | 371.3 met | 159.1 met | 158.9 met | 371.6 met |
| ota.ota_phase_margin | at least 60 | deg | 90.85 met | 89.84 met | 89.99 met | 90.06 met |
| ota.ota_phase_margin_boost | at least 60 | deg | 92.59 met | 87.49 met | 87.8 met | 89.9 met |
| ota.ota_gain_vx | at least 60 | dB | 79.88 met | 65.52 met | 66.22 met | 80.61 met |
| ota.ota_gain_vref | at least 60 | dB | 79.87 met | 66.44 met | 67.04 met | 80.49 met |
| ota.ota_headroom | at least 50 | mV | 169 met | 112.5 met | 115.9 met | 169.2 met |
| ota.ota_gm | at least 0.8, at most 1.25 |  | 1.112 met | 0.9879 met | 1.116 met | 0.9826 met |
| phases.phase_gap_p1e_p1 | at least 0 | ns | 17.49 met | 14.37 met | 16.99 met | 13.62 met |
| phases.phase_gap_p1_p2 | at least 0 | ns | 16.87 met | 13.39 met | 15.56 met | 13.17 met |
| phases.phase_gap_ph_p2 | at least 0 | ns | 1016 met | 1013 met | 1015 met | 1012 met |
| phases.phase_gap_p2_p1 | at least 0 | ns | 17.04 met | 13.51 met | 15.69 met | 13.33 met |
| cosim.cosim_order | at most 0 |  | 0 met | 0 met | 0 met | 0 met |
| powerup.powerup_ready_error | at most 0.5 | % | 0.03677 met | 0.0341 met | 0.003073 met | 0.08764 met |
| powerup.settle_powerup | at most 100 | uV | 0.5 met | 6.4 met | 0.3 met | 3.2 met |
| kernel.vx_margin | at least 50 | mV | 211.2 met | 228.2 met | 228.7 met | 210.7 met |

Note that `--corner` judges every row of a testbench at the named corner in place of its own
corners, so bias_current_tt, which holds the typical current at tt, is judged here as well. It is
missed at both fast crossings with 104.0 and 103.3 nA, close to the 103.8 nA of fast_hot itself,
where bias_current_fast applies. bias_current_slow and bias_current_fast are met at every
crossing. The OTA's gm stays within 0.98 to 1.12 of its typical value at the crossings.

### Hot corners at the low supply

signoff/crossings.toml also holds two corners at 70 C and 1.08 V beside the locked slow_hot:
typical_hot_low (tt, typical passives) and fast_hot_low (ff, fast passives). The main testbench ran
once at each on the extracted kernel, with `signoff sim signoff/crossings.toml main --corner
typical_hot_low,fast_hot_low`, on the tree of commit bab2901. CI does not run them.

| Row | Limit | Unit | typical_hot_low | fast_hot_low |
| --- | --- | --- | --- | --- |
| vref_corners | at least 360, at most 440 | mV | 398.97 met | 383.86 met |
| wakeup | at most 50 | us | 42.51 met | 42.51 met |
| recovery | at most 1 | mV | 0.279 met | 0.111 met |
| ready_error | at most 0.5 | % | 0.030 met | 0.000 met |
| adc_capture | at most 0.25 | % | 0.0160 met | 0.0176 met |
| p1_settling_a | at most 20 | uV | 0.5 met | 0.9 met |
| p1_settling_x | at most 20 | uV | 1.0 met | 1.4 met |
| settle_main | at most 50 | uV | 4.7 met | 0.5 met |
| reset_order | at least 0 | ns | 8758 met | 9296 met |

Every row is met at both. vref_typical is printed as missed at fast_hot_low only because
`--corner` judges that tt row there too.

### Device families apart

The kit draws the LV and HV device globals independently, and the bias's unit current follows
VGS_hv - Vth_lv, so one family may sit at its slow or fast corner while the other is typical.
tb/skews.py (`make skews`) builds its own headers from the kit's corner libraries, with typical
passives and 1.2 V, and runs tb/bias.spice, tb/ota.spice and the main testbench on the extracted
kernel at 0 and 70 C, for the four one-family skews and the two with both families at opposite
corners. It judges every row that the main testbench prints and ota_gm for the one-family skews,
and only prints the opposite ones. The table below is its build/skews/table.md from one run on the
tree of commit 5dc9d1a. CI does not run it.

| Skew | Temp (C) | main.vref_mv | main.wake_us | main.recovery_mv | main.ready_error_pct | main.adc_capture_error_pct | main.settle_a_uv | main.settle_x_uv | main.vref_step_uv | main.reset_delay_ns | ota.gm_ratio | bias.ibias_na | bias.startup_us | bias.ota_unit_na | ota.pm_deg | ota.gain_vref_db |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| LV ss, HV tt | 0 | 398.7 | 40.51 | 0.2164 | 0.05777 | 0.01919 | 0.4 | 2.9 | 2.6 | 7216 | 1.044 | 90.27 | 5.705 | 108.9 | 90.22 | 80.26 |
| LV ss, HV tt | 70 | 396 | 44.51 | 0.2378 | 0.1935 | 0.01877 | 521.6 missed | 99 missed | 3.3 | 1.125e+04 | 1.073 | 46.27 | 8.289 | 137.1 | 90.16 | 74.5 |
| LV ff, HV tt | 0 | 389.4 | 22.51 | 0.2521 | 0.04435 | 0.02427 | 0.8 | 1.5 | 4.2 | 5018 | 0.9762 | 236.3 | 2.736 | 114.9 | 90.06 | 77.36 |
| LV ff, HV tt | 70 | 389.8 | 25.51 | 0.2162 | 0.01603 | 0.02012 | 0.9 | 1.9 | 5.1 | 7830 | 1.041 | 135.3 | 1.101 | 149.6 | 89.87 | 66.73 |
| LV tt, HV ss | 0 | 405.7 | 39.51 | 0.2612 | 0.04577 | 0.02093 | 0.4 | 0.3 | 4.5 | 5921 | 0.9801 | 199 | 3.718 | 112.2 | 90.12 | 78.24 |
| LV tt, HV ss | 70 | 405.8 | 41.51 | 0.2408 | 0.03418 | 0.0194 | 0.5 | 0.7 | 3.2 | 7848 | 1.021 | 112.2 | 4.669 | 141.5 | 90.05 | 71.78 |
| LV tt, HV ff | 0 | 392.2 | 39.51 | 0.2623 | 0.05383 | 0.02124 | 0.4 | 0.7 | 5.9 | 6250 | 0.9809 | 113.2 | 4.699 | 112.3 | 90.12 | 78.25 |
| LV tt, HV ff | 70 | 390.7 | 45.51 | 0.2667 | 0.01469 | 0.02021 | 38.4 missed | 3.7 | 4 | 1.244e+04 | 1.023 | 60.04 | 5.813 | 141.8 | 90.05 | 71.79 |
| LV ss, HV ff | 0 | 390.6 | 26.51 | 0.2301 | 0.05653 | 0.01954 | 15.6 | 1.4 | 3.3 | 8613 | 1.045 | 59.57 | 6.98 | 108.9 | 90.22 | 80.27 |
| LV ss, HV ff | 70 | 325.8 | 83.51 | 0.1259 | 4.124 | 0.02421 | 6632 | 394.3 | 0.3 | 1.772e+04 | 1.073 | 28.16 | 9.214 | 137.2 | 90.16 | 74.5 |
| LV ff, HV ss | 0 | 395.4 | 22.51 | 0.2546 | 0.04262 | 0.0242 | 0.9 | 1.8 | 4.2 | 5230 | 0.9755 | 290 | 2.498 | 114.9 | 90.06 | 77.35 |
| LV ff, HV ss | 70 | 395.5 | 40.51 | 0.215 | 0.01712 | 0.01987 | 0.9 | 2.2 | 2.8 | 7113 | 1.039 | 168.8 | 1.371 | 149.3 | 89.87 | 66.71 |

The OTA's gm stays within 0.98 to 1.07 of its typical value at every skew, because its own bias
does not follow the unit current. Recovery stays below 0.27 mV and wake-up below 46 us at every
one-family skew. Core node A does not settle within the sample where the unit current is lowest at
70 C: p1_settling_a reads 521.6 uV with LV slow and 38.4 uV with HV fast, and p1_settling_x
99.0 uV with LV slow, against 20 uV. These misses stand in signoff/pending. With LV slow and HV
fast at 70 C the unit current falls to 28.2 nA, and Vref (325.8 mV), wake-up (83.5 us) and the
ready error (4.1 %) are far off. That skew is only printed.

## Planted faults

Each planted fault is a patch in tests/faults/ that `signoff run` applies to a copy of the tree,
and its row must then fail at every corner where it is judged.

| Fault | Slip | Row that catches it |
|---|---|---|
| p2_request_from_p1_set | the phase generator's p2 request reads the p1 request in place of p1 | phase_gap_p1_p2 |
| bias_stack_of_three | the bias loop's LV stack has three devices in place of four | bias_current_tt |
| seq_hold_from_cycle_five | the sequencer decodes hold from cycle 5 in place of cycle 4 | sequencer_bench |
| array_top_via_missing (signoff/sparo_kernel.toml) | a via of the capacitor array's top plate is left out | lvs |

bias_stack_of_three raises the unit current from 123 to 184 nA at tt (tb/bias.spice), and with it
both core voltages that the model fits, so it moves the model's figures too. A signoff sim run of
the model testbench at slow_cold on a copy of commit da74f07 with the patch applied read a unit
current at 27 C of 147.7 nA, against 98.9 nA without it, and trim codes 4, 3 and 34 in place of 5,
4 and 36.

## Running

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with d_cosim and Icarus (ivlng), Icarus
Verilog, Yosys, OpenROAD with the kit's ORFS platform, Python 3 with pytest, numpy, scipy and
matplotlib, a Python with KLayout's module (`$PYTHON_EXE`), and
`signoff`, the sign-off command of this workplace, which judges every figure against the
specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failure is listed in signoff/pending.

Draw the kernel and measure the own rules on it, then extract it for the whole-circuit testbenches:

    make layout layout-rules extract

Run the main testbench at the typical corner:

    make sim-main

Run the tests of the project's own measurements:

    make test

Run the main, bias and OTA testbenches with the LV and HV families at different corners, outside
CI (about 20 minutes on 8 cores):

    make skews

Run the sequencer's bench, its flow, and the model against the transistors at tt:

    make seq-bench flow model

Make the runs behind the datasheet's plots (about an hour on 8 cores) and draw them:

    make records plots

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
| layout/ | the kernel's drawing script, the merge of its extracted unit capacitors, the own rule measurement and the layout picture's script |
| tb/ | testbenches, the command benches for active current, drift, trim and noise, the sequencer's bench and the skew runs |
| model/ | the model, its block runs and its command bench |
| flow/ | the sequencer's stock OpenROAD flow, its constraints and timing scripts |
| tests/ | tests of the measurement code, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | sign-off configurations, the specification's locked limits and the pending list |
| doc/ | datasheet and its plots, design review, failure log, the layout picture, and the scripts that make the plots and the results table |
