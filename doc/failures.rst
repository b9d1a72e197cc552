Design failures
===============

Each entry gives what failed, its cause and the fix. Figures name the run that showed them and come
from the schematic unless marked otherwise.

Core in moderate inversion
--------------------------

The first core used twelve w=1u l=12u devices. At 1.0 uA and 125 nA they sit in moderate
inversion, and at tt (operating points of the bias and core at 0, 27 and 70 C) VGS_A - VGS_B was
144 mV with +0.51 mV/K while VGS_A fell only 0.24 mV/K. The ratios of the plan then gave about
0.5 V and +0.8 mV/K, far outside the trim. The devices are now w=2u l=2u, in weak inversion, with
95 mV at +0.29 mV/K and VGS_A at 0.215 V with -0.70 mV/K. C2 was resized to 298 fF at mid code
with a 3-unit step, and C1 kept its 728 fF with a 10-unit step.

Bias start-up
-------------

A start-up path into the HV diode node barely moved the heavily loaded pbias, and the loop had not
settled 12 us after enable (tb/bias.spice at tt). The start-up devices now pull pbias and pcasc
down directly and are turned off through the HV diode node. HV PMOS start-up devices then stalled
at slow_cold with the loop at 1.6 nA, so they are LV devices. Half-width loop branches settled with
about 2.7 us, so the branches carry full units.

OTA gain with a plain cascode
-----------------------------

sg13_lv_nmos in weak inversion has an intrinsic gain of only 10 to 50. The first OTA, a plain
cascode over a short input, reached 43 to 50 dB at tt against the 60 dB that finite-gain error
allows (tb/ota.spice). A regulated cascode, with a short regulating device that tracks VX and a
long, wide cascode, gives 66 to 77 dB at the three corners. The long-channel input that the plan
assumed has too low a threshold, so VX would fall below the stack floor at fast_hot. The input is a
short channel, which lifts VX to 0.318 V there.

Bench loop probes
-----------------

The hold-loop phase margin read 0 degrees while every probe of tb/ota.spice was excited in one
run, because the injected current moved the shared pbias and pcasc. Each AC run now excites one
probe, and checks that its own probe carried the signal.

Bias kick from the switched leg
-------------------------------

In the first whole-circuit run at tt (tb/main.spice) Vref wandered by about 4 mV from frame to
frame, wake-up took 50.5 us and recovery read 1.42 mV. When leg A turns on, its cascode's channel
charge pulls pcasc down by 68 mV and pbias by 7 mV, and the shared bias takes several
microseconds to recover. The OTA's load current, and so the level of X, then differed between the
auto-zero and the hold end by up to 0.6 mV, which the capacitor ratio multiplies by about 4. The
OTA's load and cascode gates are now sampled from the shared bias in cycle 15 only (after the
hold has ended) and held on 1 pF from the sample phase to the next hold end, and the hold phase
ends at cycle 14 so that the reading comes before leg A turns on. The same run then gave 17.5 us
of wake-up and 0.11 mV of recovery.

Node A itself still carried the tail of the kick at the end of the sample, about 0.4 mV/us. Leg
A's own gates are now cut from pbias and pcasc two gate delays before its switch closes and held on
2 pF, so the kick stays inside leg A and its current is constant through the sample. The first try
held them from the first cycle after reset, before the bias loop had started, so leg A stayed off in
frame 0 and Vref rose to 415 mV. The gates now follow the shared bias while kick is high, and leg A
runs about 17 % above eight units with the kick that the held gates keep. C1's fixed part was
then lowered to 623.6 fF, because the ideal PTAT code had moved to about 1.4 at tt (tb/trim.py,
ten samples), and C3's fixed part stays at 265 fF. At tt A then moves 0.3 uV and X 2.2 uV over the last
100 ns before the clock edge that ends the sample, and Vref reads 400.0 mV.

Settling window across the clock edge
-------------------------------------

The settling of A and X was first read over the 100 ns before p1 falls. That window held the clock
edge that ends the sample and the opening of p1e, so it read the switch's charge and the edge's
coupling as poor settling (40 to 57 uV at tt). The window now ends 10 ns before the clock edge, and
tb/main.spice prints the step from there to the opening of p1e on its own (about 30 uV on A and X
at tt).

Bias current at the process corners
-----------------------------------

The first self-biased loop set its current from VGS_hv - 2 VGS_lv, and the unit current was
35.5 nA at slow_cold and 260 nA at fast_hot against 126.8 nA at tt (tb/bias.spice). At slow_cold
the OTA then settled too slowly for the hold to reach its value. The loop now sets its current
where one LV stack in saturation, on the gate of the subthreshold HV diode, carries the unit
current, so the current follows two thresholds that move together. tb/bias.spice gives 123.4,
124.5 and 103.8 nA at tt, slow_cold and fast_hot. The attempts on the way are below.

* A strong start-up released by a detector on the HV diode's gate overshot 14 times, pulled pcasc
  to 40 mV, and raised bias_ok before the current had settled, because the HV gate lags pbias.
  The start-up is now released by a current comparator (sense).
* A start-up current mirrored from the weak detector took 3 to 4 us before any current flowed,
  because pbias carries about 2 pF, and 4 pF with leg A's held gates. The pulls are now strong,
  with a fast release.
* A start-up that pulled pbias and pcasc into the HV gate node lost strength to the HV body
  effect, and fooled its own detector. pcasc is now pulled to vss by its own device.
* Without a cascode, the detector's PMOS released while pcasc was still high and the units
  carried nothing. It is now cascoded by pcasc.
* bias_ok floated to about 0.7 of the supply below 0.45 V on a supply ramp. A wider HV pull-down
  and 14 fF to vss hold it low.
* In the whole circuit at slow_cold, the first kick connected the OTA's held bias capacitors, which
  sat at vdd, to pbias and pcasc. The current dipped, bias_ok fell, and the sequencer was reset a
  second time 10 us later. bias_ok is now latched until en falls, and kick is held high while the
  sequencer is in reset, so the held gates follow the bias as it starts.
* Nine HV devices of the first cut were 0.15 um wide, below the HV models' least width of
  0.30 um, which tests/test_device_sizes.py found. They are now 0.3 um wide with twice the length
  or twice the stack.

The new loop has a temperature coefficient of its own, about -0.85 %/K at tt (154, 123 and 85 nA
at 0, 27 and 70 C), where the old loop had +0.14 %/K. The corners look flat because process and
temperature cancel there. At the crossings the current reaches 0.54 of typical (slow and hot) and
1.5 times typical (fast and cold).

Bias tracking during boost
--------------------------

The OTA's held bias first followed the shared bias through the whole of boost. In the boost frames
leg A's kick then reached the OTA again, the hold ended frame 1 several millivolts off, and at
1.08 V frame 2 had not recovered by its hold end (tb/line.spice at tt read 1.26 %/V). The OTA's bias
now follows the shared bias during kick, which covers the first sample after reset, and otherwise
only in cycle 15.

Line regulation read before settling
------------------------------------

tb/line.spice first read the low supply at the end of frame 2, right after wake-up, and the high
supply one frame after the ramp. Both readings still held part of a settling transient (1.37 %/V at
tt). The bench now reads the end of frame 3 at 1.08 V and the end of frame 6 at 1.32 V, two whole
frames after the ramp (0.70 %/V at tt).

Phase generator current
-----------------------

The first phase generator drew 54 nA at tt against its 50 nA budget (tb/phases.spice), because its
delay stages switched about 0.36 pC at each group of edges. The delay devices were halved in width
and their capacitors cut to 14 fF, which gives 43 nA with gaps of 13 to 15 ns at tt.

Corner supply overridden by the testbenches
-------------------------------------------

Every deck defined its own ``.param vdd=1.2`` and ``.param vdrive=1.2``. The sign-off command
writes the corner's values first, and a later ``.param`` of the same name wins in ngspice, so every
earlier run at slow_cold and fast_hot used a 1.2 V supply. The decks now take vdd and vdrive from
the corner and define neither. Every figure at slow_cold and fast_hot before this change is void.

Second transient in one deck
----------------------------

The wake-up bench first ran a second transient after ``alterparam`` and ``reset`` for the early
enable. ngspice then printed "This VVP simulation has already run and can not be reused", and the
sequencer stayed dead in the second run. A second d_cosim instance in one deck fails the same way.
The early enable is now a deck of its own (tb/wake.spice), which runs the same frame testbench
body with en 30 ns before a clock edge, and has a row of its own under the same 50 us limit.

Frame timing moved by the bias start
------------------------------------

Once the sequencer waits for bias_ok, cycle 0 of frame 0 starts one to two cycles later at the
slow corner than at the fast one, and ADC loads placed at fixed times would land in the wrong
cycle. The testbenches now connect the ADC from the circuit's own frame signals: an ADC host built
from XSPICE gates connects in cycle 15 (core_on high and sample low) inside a window that holds
exactly one cycle 15, and the bench prints the frame of every connection and gives no recovery
figure when one is off.

Operating point of the bias block
---------------------------------

The start-up and run detector give the new bias block more than one DC solution. In tb/ota.spice
gmin and source stepping failed at slow_cold, the transient operating point landed in a dead
state, and at tt the floor search jumped between two bias states (floor 221 or 362 mV from one
run to the next). A set of .nodeset levels did not help. The OTA and noise testbenches now run the
real bias block in a 30 us transient first, read pbias and pcasc at 28 and 30 us (no figure when
either moved more than 1 mV), then power the bias block down and solve their operating points
with pbias and pcasc on ideal sources at those levels. Switching only the enable off did not
converge, so the bias block has a supply of its own that is switched off too.

OTA noise input halved
----------------------

The OTA noise deck coupled its input to X through 1 F against 1 F from X to ground, so X carried
half the input and the input-referred noise read twice the OTA's own. The capacitor to ground is
now 1 mF.

Core VGS_B at the hot corner
----------------------------

The w=1u l=0.5u core units sat near 83 mV (2.8 UT) in leg B at fast_hot, where the diode's drain
term bends the difference VGS_A - VGS_B. The units are now w=1u l=0.13u, whose higher threshold
puts VGS_B at 159 mV (5.4 UT) at fast_hot in tb/bias.spice. The threshold of the short channel
spreads more over the corners (VGS_A 370, 453 and 269 mV at tt, slow_cold and fast_hot), and with
a bias current that no longer tracks the threshold, Vref at mid codes spreads further too.

Drawn kernel
------------

The first drawn kernel failed the kit's deck on five rules, each mended in layout/sparo_kernel.py:

* NBL.a, 8 errors: the deck grows a buried layer 1 um inside a wide NWell, which met the end
  taps' own in a 0.94 um sliver. The row well now reaches 1.3 um past the taps.
* M1.d, 42 errors: the drain via pads were 0.078 um2 against 0.09 um2. They are 0.25 by 0.38 um.
* MIM.f, 625 errors: a 1.14 um square is 1.2996 um2, under the kit's 1.30 um2. The unit cell is
  now 1.145 by 1.14 um in the schematic and the layout.
* TM1.a, 4 errors: the top-plate straps of the larger capacitors left a 0.1 um step at the plate
  edge. The strap now lies inside the plate's height.
* TV1.a, 1 error: the pad at X fell off the 5 nm grid.

The extracted array first coupled X to C1's bottom plates with 0.31 fF a unit against 0.28 fF to
the others, a 1.3 % error in C1/C3, because X's trunk ran 57 um beside C1's and a TopMetal1 sheet
covered the plate margins. X's trunk now sits at the edge of the strip, shielded by vss, and each
row of the array has its own TopMetal1 strip, which gives 0.229 to 0.233 fF a unit for every net.

Frame 0 lost to the first kick
------------------------------

With the new bias, the first hold end after enable read 24 mV at tt (tb/main.spice on the
extracted kernel). The OTA's held bias capacitors sat at vdd from power-down, and the first kick
dumped their charge onto pbias. kick is now also high while the sequencer is in reset, and the
OTA's two held capacitors are 0.25 pF instead of 1 pF, so that one refresh in cycle 15 settles
them. Frame 0 then ended at 389 mV and frame 1 within 0.1 mV of the settled value at tt, on the
kernel's schematic.

Settled value at slow_cold
--------------------------

A first recentring for zero drift at tt left Vref at mid codes 476.3 mV at slow_cold against the
specification's 440 mV (tb/main.spice on the schematic kernel), while tt gives 399.9 mV and
fast_hot 380.5 mV. VGS_A - VGS_B reads about 114 mV at slow_cold where a constant current into
the same devices gives about 81 mV. Leg A's held-gate capacitors were raised from 2 pF to 6 pF
to test a turn-on kick as the cause, and Vref at slow_cold moved only from 490.8 to 489.7 mV, so
the change was taken back. The cause was leg B's enable switch, below.

Frame-to-frame wander on the extracted kernel
---------------------------------------------

On the kernel's extracted netlist Vref moved 0.9 to 1.6 mV from one hold end to the next at tt
(406.8, 405.2 and 406.1 mV in frames 2 to 4), where the schematic moves less than 0.06 mV, and a
run with reltol 1e-5 gave the same values, so it is no integration error. Core node A moved by up
to 0.8 mV between samples, so leg A's current changes from frame to frame. The extraction couples
leg A's held cascode gate to its own drain (5.9 fF) and to its held source gate (10 fF), and the
OTA's held bias to the boost cascode gates (15 fF).

Runs of tb/main.spice to 112 us at tt on copies of the extracted netlist, with groups of its
capacitors removed, found the cause. With every device kept and no capacitor, the hold ends
matched the schematic (400.74 to 400.87 mV from frame 1 on). With only the capacitors on leg A's
inner nodes removed they were flat as well (396.45 to 396.78 mV), while removing those of the
OTA, of core_a and core_b, of pbias and pcasc, or of X left the wander in place. Leg A's held
source gate moved by up to 1.1 mV from frame to frame at the end of the sample, where the
schematic's stays within 0.1 mV. track and leg_on rose on the same clock edge, so the OTA's
refresh dumped its held bias's charge onto pbias and pcasc while leg A's gates were still
following them, and the extracted couplings carried part of that step onto the held gates. The
step shrinks as the OTA's held bias converges over the frames, so leg A's current and Vref moved
with it. track now rises after a delay of two slow inverters, 75 ns after leg_on at tt (65 and
98 ns at fast_hot and slow_cold, tb/phases.spice, row phase_gap_leg_track). The extracted kernel
at tt then settled to a step of 14.4 uV with Vref at 397.86 mV (signoff sim of tb/main.spice,
run x1_tt).

Slow settling at 70 C on slow devices
-------------------------------------

With the delay above, tb/main.spice, tb/wake.spice and tb/line.spice on the extracted kernel met
every row at tt, slow_cold and fast_hot, and tb/drift.py met its rows at fast_hot (27.9 ppm/C).
The drift points at 70 C did not settle at slow_cold and tt, though: their last two hold ends
differed by 155.4 and 38.0 uV against 10, and tb/main.spice at ss, 70 C and 1.08 V (corner
slow_hot of signoff/crossings.toml) stopped on a step of 410 uV. Copies of the slow_cold point at
70 C, run to twelve hold ends with saved waveforms, narrowed it down. On the extracted kernel the
steps were 207, 511, 414, 264, 155, 90, 52 and 27 uV from the fourth hold end on, so they fall by
only about 0.6 a frame. The OTA's held cascode bias converges toward pcasc at about the same rate
(471, 491, 501, 506, 509, 511 and 512 mV at the samples of frames 2 to 8, with pcasc at 516 mV),
and so does leg A's held cascode gate, because at 70 C the slow bias is weak and pcasc recovers
from each refresh over microseconds. The schematic's held biases converge in the same way, but its
steps were 20 uV or less from the fourth hold end and 6.3 uV at the ninth, so the extracted
couplings make Vref far more sensitive to them. A copy with the OTA's bias tracking pcasc all the
time settled to 2.6 uV at the twelfth hold end, but Vref then started 12 mV high in frame 2,
which breaks wake-up, so that is no fix. The likely fix is a faster bias at 70 C on slow devices
(the review's finding 25), and the whole-circuit testbenches simulate the kernel's schematic
until it is in. The point decks now read twelve hold ends, because the schematic too left little
margin at 70 C.

Leg B starved at slow_cold
--------------------------

The cause of the slow_cold misses above was leg B's enable switch. It was a thick-oxide NMOS with
its gate on vdd, and at ss, 0 C and 1.08 V its 0.74 V of gate drive could not pass leg B's
125 nA. The cascode drain rose to 1.06 V, and VGS_B was set by the switch instead of by the
current (339.3 mV against 371.6 mV at 1.32 V, from saved waveforms of tb/main.spice at
slow_cold). The switch is now a thin-oxide device of w=1u l=0.13u. Vref at slow_cold then read
401.6 mV at 1.08 V (signoff sim of tb/main.spice on the schematic, run m1_slow_cold).

Line regulation at slow_cold and fast_hot
-----------------------------------------

With leg B mended, tb/line.spice on the schematic gave 4.9 %/V at slow_cold and 1.32 %/V at
fast_hot. Saved waveforms at 1.08 V and 1.32 V split each shift into the core's part and the
charge that reaches X.

* At slow_cold leg A's switch (w=0.3u) had the same problem as leg B's, and its drain sat at
  0.96 V at 1.08 V, so VGS_A moved 1.9 mV with the supply. The switch is now w=2u.
* At fast_hot the core moved less than 0.1 mV, and the rest came from the auto-zero switch and
  its dummy. Runs with no dummy, the half-width dummy and a full-width dummy gave +0.70, -1.24
  and -3.0 %/V. Most of the switch's channel charge flows to the OTA's output, so a half-width
  dummy takes back more than reached X, by an amount that grows with the gate swing. The dummy is
  now w=0.15u l=0.13u, about a fifth of the switch's area.

Hand runs of 100 us on the schematic then gave 0.50, 0.41 and 0.38 %/V at tt, slow_cold and
fast_hot, read at the hold end of frame 4.

Sampler floating through the hold before a load
-----------------------------------------------

On the extracted kernel at fast_hot, tb/main.spice gave a settling step of 65.4 uV against 50
(run x2_fast_hot), and the hold ends before the first load rose by 30, 40 and 70 uV a frame. The
same circuit without the testbench's ADC settled to under 10 uV by frame 7 (a saved run to 260 us
on a copy of that deck). The host released its sampler from ground in cycle 3 of the load frame,
twelve cycles before connecting it, and the floating sample node changed what the sampler's off
switch leaked from vref through the last hold before the load. The host now releases the sampler
at the clock edge of its connection and grounds it again 100 ns after it disconnects. The step
then read 20.5 uV at fast_hot (run x3_fast_hot).

Active current bench time
-------------------------

tb/active.spice hung the gate-level sequencer beside the d_cosim model in one deck. At about 45
CPU minutes at tt it was the longest single job of the earlier sign-off runs. tb/active.py now runs the
circuit with the d_cosim model and the gate-level sequencer on its own rail as two decks at the
same corner and over the same window, and adds their currents: 1.717 and 0.229 uA, 1.946 uA in
all at tt (run a1_tt, extracted kernel), against 1.978 uA from the single deck on the schematic.
Each deck takes about 8 minutes.

Held biases at 70 C, tried and reverted
---------------------------------------

Copies of the slow_cold drift point at 70 C on the extracted kernel, with saved waveforms, showed
two held nodes that converged slowly. Leg A's held cascode gate follows pcasc while leg A is off,
and pcasc comes from 31 nA through a diode of 0.15u by 14u, which charges leg A's 2 pF over about
15 us. The OTA's held bias carries the boost sources' 96 um2 of gate beside the loads' 40 um2,
so the refresh in cycle 15 removes only about half of its error, and the end of boost steps it
up by about 18 mV through the boost sources' gate-drain capacitance.

Commit 91910ec changed two things. pcasc came from 124 nA through a diode four times as wide, and
the boost sources got a gate node of their own, which followed pbias while boost was low and held
through boost (the split that review finding 24 asks for). On the same copy of the extracted
slow_cold point at 70 C the step at the twelfth hold end fell from 26.5 to 1.5 uV, and the tt
point at 70 C gave 2.7 uV there, where tb/drift.py of 2e36bd5 had stopped on 38.0 uV. signoff
sim of tb/main.spice, tb/wake.spice, tb/powerup.spice, tb/powerdown.spice and tb/active.py on the
extracted kernel met every row at each corner they run (active current 2.083 uA). The point decks read ten hold ends, and tb/line.spice read two frames later.

The one CI run of 91910ec then failed on the schematic. Wake-up at fast_hot read 59.51 us against
50, because frame 1 ended 2.9 mV below the settled 384.19 mV: the boost sources' gate is frozen at
the edge where boost rises, which is also the edge of the first kick. tb/ota.spice at fast_hot lost
its operating point ("timestep too small" at trackb when en rises), with the new gate node tied
to pbias in that testbench. Neither was run on the schematic before CI. No time was left for
another CI run, so the circuit and testbenches went back to those of e589c98, whose CI run had
passed. A next try must let the boost sources' gate follow pbias through the kick as well.

Drift on the extracted kernel
-----------------------------

With the changes above, every drift point on the extracted kernel settled (last steps of at most
7.4 uV), but the drift row missed at tt and slow_cold: 77.8 and 89.9 ppm/C (signoff sim of
tb/drift.py on the circuit of 91910ec, runs xdr_tt and xdr_slow_cold). At slow_cold the
untrimmed Vref at mid codes fell 6.1 mV from 0 to 70 C, where the schematic's rose 0.8 mV, so the
ideal PTAT code was 8.9, beyond the top of its range at 7, and the trimmed curve bowed by 2.5 mV.
At tt the trimmed Vref read 400.60, 402.23, 400.73, 400.64 and 400.04 mV at 0, 17.5, 35, 52.5 and
70 C, while VGS_A and VGS_B moved smoothly at every point. A fit of Vref to the two gate-source
voltages leaves 1 mV at 17.5 C, so part of the error comes from outside the core.

Copies of the slow_cold point at 70 C and mid codes, each with a group of the extracted
capacitors removed, split the shift. The schematic read 407.36 mV, the extracted devices with no
capacitors 406.52 mV and the whole extracted netlist 398.88 mV. Removing the capacitors on the
OTA's held nodes, on leg A's held gates, or on core_a, core_b, pbias and pcasc changed it by less
than 0.5 mV, and removing those on X gave 402.38 mV. The largest of them join X to the bottom
plates of C1 (69 fF), C3 (26 fF) and C2 (13 fF), so the extracted array has other ratios than the
schematic, and the PTAT and value codes move. The other half of the shift was not traced, and
the error at tt was not looked into. The next steps are X's routing kept off the bottom plates
behind a shield, or fixed parts sized for the extracted ratios.

Line testbench read inside the ramp's tail
------------------------------------------

On the extracted kernel with the changes above, tb/line.spice gave no figure at tt and fast_hot,
because its last two hold ends at 1.32 V differed by 73.2 and 150.7 uV against 50 (runs xl_tt and
xl_fast_hot). Saved waveforms of the fast_hot run showed steps of 1588, -773, -783 and -150 uV
over the four hold ends after the ramp, while the OTA's held cascode gate reconverged to pcasc.
The testbench reads only the third and fourth hold ends after the ramp. A run two frames longer
(232 us) read the fifth and sixth, and settled within 1.2 uV at every corner on the schematic
(runs sl2_tt, sl2_slow_cold and sl2_fast_hot). That change went back with the circuit.

Recovery at ss and 70 C
-----------------------

At the crossing corner slow_hot (ss, 70 C, 1.08 V) tb/main.spice on the schematic reads 1.50 mV of
recovery against 1 mV. The hold ends after the first load were 4.5 mV and then 1.5 mV below the
hold end before it, so the hold loop removes about two thirds of its error in each frame's 12 us
of hold. Its time constant, about 12 us there, scales with the OTA's gm, which follows the bias
unit (0.54 of typical at ss and 70 C). Three runs of that corner were recorded.

* The stronger cascode bias above: 1.497 mV (run sh7_main).
* With the boost sources' own gate node as well: 1.469 mV (run sh7b_main).
* A copy of that run's netlist with the OTA's load at ten units instead of eight: 0.878 mV. That
  adds about 250 nA at tt, which takes the active current over the design budget of 2.2 uA.

None of the three is in the circuit. An OTA bias share that rises with temperature, as the
review's finding 25 proposes, is the remaining fix.

OTA bias of its own
-------------------

The entries above share one cause. The OTA's load and cascode gates were sampled from the shared
bias in cycle 15 and held, because leg A kicks pbias and pcasc when it switches. The held bias
converged by about half its error each frame, and its level, and so the hold loop's gm, followed
the bias unit, which falls about 0.85 %/K and follows the difference between the HV and LV
thresholds. The OTA now has a bias of its own, sparo_otabias, outside the drawn kernel. It is a
weak-inversion beta multiplier whose resistor (1.15 Mohm of rppd) carries UT ln 8, so the OTA
input's gm depends on the resistor and the slope factor only. Nothing else loads obias and ocasc,
so leg A's switching does not reach them, and the OTA's hold switches, the track gate of the phase
generator and the row phase_gap_leg_track are gone. Its start-up pulls obias down while a unit
copy of the loop current is absent. It starts within 2.5 us of enable at tt (tb/bias.spice, row
ota_bias_startup), and the input's gm is 0.93, 1.00 and 1.18 of its tt value at slow_cold, tt and
fast_hot (tb/ota.spice, row ota_gm). Both are signoff sim runs on the schematic. The block draws
about 180 nA at tt.

Boost kick on the OTA's own bias
--------------------------------

With the boost sources' gates left on obias, the first run of tb/main.spice at tt on the
schematic read a hold end of 419.9 mV in frame 2 against a settled 402.0 mV, a wake-up of
72.5 us and a ready error of 4.47 %. Frame 1 had ended at 401.9 mV. boost falls on the clock
edge that starts the sample of frame 2. The boost sources' channel charge then went onto obias,
and the auto-zero took in the OTA's current before the bias had recovered, so X moved by about
4 mV between the auto-zero and the hold end. The boost sources' gate now sits on a node of its
own, joined to obias by a transmission gate while boost is high and pulled weakly to vdd while it
is low. The same run then read 40.5 us of wake-up, a ready error of 0.012 % and a settling step
of 0.1 uV (run main_tt). At slow_cold and fast_hot it read 43.5 and 46.5 us, with steps of 0.8 and
1.7 uV, where the held bias had left 3.4 and 9.8 uV in the CI run of 368287e.

Coupling onto the OTA's bias in the drawn kernel
------------------------------------------------

On the extracted kernel the first whole-circuit runs missed wake-up at every corner (72.5, 75.5
and 78.5 us at tt, slow_cold and fast_hot, signoff run in the work tree on the layout of that
time). Frame 1 ended 4.6 mV below the settled 404.9 mV at slow_cold, and frame 2 ended 4.1 mV low
at tt. The extraction coupled boost to obias by 9.2 fF and out to ocasc by 14.3 fF, because the
router gave the nets neighbouring tracks and trunks, and the boost cascodes' gate sat behind an
NMOS pass device with about 0.6 V of gate drive at slow_cold, so it barely held ocasc. Runs of the
slow_cold deck to 75 us on copies of the extracted netlist split the cause. Frame 1 and frame 2
read 400.3 and 399.8 mV as extracted, 402.8 and 405.0 mV without the boost to obias capacitor,
and 405.5 and 405.1 mV without any coupling onto the OTA's bias and boost nodes. Empty tracks and
columns beside obias and ocasc brought those couplings down to 2.4 and 6.6 fF (402.7 and
403.7 mV). With the boost cascodes' gates on ocasc for good, so that only the sources' gate
switches, frame 1 read 405.7, 400.1 and 383.9 mV at slow_cold, tt and fast_hot, inside the 0.5 %
band of each corner's settled value.

Power-down current of the OTA bias
----------------------------------

The first runs with the OTA's own bias read 43.7 and 42.6 nA of power-down current at fast_hot
against the specification's 50 nA, where the held-bias design had read about 2 nA (tb/powerdown.spice
on the extracted kernel). Two paths were found. boost comes from a driver on vdd_gated and
floated in power-down, and it now feeds an LV inverter on vdd inside the OTA, so sparo_pins
clamps it low with the other switch gates. The larger part came from the OTA bias itself, 37.4 nA
at ff, 70 C and 1.32 V with en low in a testbench of the block alone: its eight long wide devices
and the cascode sink sat at VGS = 0 with vdd across them, and a long LV device leaks about 4 nA
there. An HV footer now cuts them from vss while en is low, and the block alone then draws
1.9 nA. It adds about 3 kohm to the 1.15 Mohm of degeneration.

Drift point short of its settling limit
---------------------------------------

With the OTA's own bias every drift and trim point settled within eight hold ends in the
signoff sim runs on the extracted kernel (largest steps 3.0, 7.1 and 6.6 uV at tt, slow_cold and
fast_hot). The CI run of commit fc8a0c0, which adds the power-down footer of the OTA's bias, then
read a step of 10.3 uV at slow_cold and 35 C against the limit of 10 uV, and the drift testbench
gave no figure. The other points of that run stepped by 0.0 to 7.6 uV, in no order of temperature,
so eight hold ends leave no margin. Ten hold ends (192 us) did not help: signoff sim of the drift
testbench at tt then stopped on a step of 11.9 uV at 0 C. A copy of the slow_cold point at 35 C
read Vref both where ph falls and 100 ns after it, at hold ends 4 to 8 (400.6139, 400.7059,
400.7164, 400.7222 and 400.7325 mV where ph falls). Both readings moved alike, so the reading is
not at fault, and Vref itself still creeps by 6 to 10 uV a frame there. The point decks read eight
hold ends again, and drift and settle_drift stand in signoff/pending until the creeping node is
found.

Model hold end from the open hold
---------------------------------

The first model took Vref as the kernel's transferred voltage, read with the hold loop open at
the end of cycle 14. At tt and 0 C that read 408.8 mV, where the whole-circuit point with the same
codes settled at 397.8 mV. The hold closes while the OTA is still slewing (out at 350 mV at the end
of cycle 2), and the hold loop settles where the step at each hold start and the climb during the
hold cancel, not at the transferred voltage. The model now also runs the kernel with its hold loop
closed at each temperature and carries the ratio of the two as its hold share.

Kernel hold end set by its starting state
-----------------------------------------

The closed-loop kernel then settled at 405.3 mV at tt and 0 C, still 7.5 mV above the whole
circuit. Both use the same extracted kernel, and every node of the kernel, the bias and the phase
generator reads the same in both runs at the end of each sample to within a few microvolts. The
difference is the start. The kernel deck started from the powered-down operating point, and the
whole-circuit points start every node from zero. Started from zero, the kernel deck settled at
397.91 mV against 397.89 mV for the whole circuit. From the powered-down start even the open-hold
transfer ends 10.7 mV higher (408.8 against 398.2 mV), while X returns to its auto-zero level
within 30 uV in both, so the charge on X changes during the hold in one run and not in the other.
Tighter tolerances (reltol 1e-5) moved neither result, and a 10 ns step limit moved them by about
1 mV. The node that remembers the start has not been found. The model's kernel decks start from
zero, as the whole-circuit benches do. The creep at slow_cold turned out to be the wander of the
unmerged netlist (see Unit capacitors in the extracted netlist). On the merged netlist most of the
start-state dependence is gone but not all of it. Two runs of the kernel point deck of
tb/sparo_points.py at tt and 0 C with codes 4, 4 and 31, on the tree of commit 3283d6a, settled
at 401.542 mV from the powered-down operating point and at 401.338 mV from zero, each within
1.1 uV over its last frame, with VGS_A 5.8 uV apart. The remembering node is still not found.

Model core sweep
----------------

The model's first core run was a DC sweep of temperature. At slow_cold the self-biased loop found
no operating point at 0 C (gmin and source stepping both failed). Each temperature now starts
the bias from zero in a transient. At 20 us the legs still moved by 44 to 106 uV over 2 us at
slow_cold, settling with a time constant of about 11 us, so they are read at 90 us, where they
move by at most 1.1 uV over the last 5 us.

Model gain from the kernel frames
---------------------------------

The model first took the OTA's gain from the move of X between the auto-zero and the end of the
frame. At tt that gave -1010 at 0 C and 5207 at 35 C, because X moves by a few microvolts with the
OTA's offset between the two instants, more than the 1 uV that a gain of 5000 leaves there. The
gain now comes from the OTA testbench, run at each temperature, and the offset goes into the
residual charge.

Unit capacitors in the extracted netlist
----------------------------------------

Magic writes each of the 625 unit cells of the capacitor array as its own cap_cmim, and the kit's
cap_cmim puts 55 mohm in series with each. The figures of this entry and the next come from
whole-circuit point decks at tt and 35 C with codes 2, 3 and 24, run by hand during the change
that became commit aeaf32f. With that netlist a whole-circuit point at tt and 35 C
wandered by up to 10 uV from one hold end to the next long after it had settled (398.832 to
398.845 mV over hold ends 7 to 12), and a 20 ns step cap moved it by 0.67 mV against 5 ns.
reltol 1e-5 and chgtol 1e-17 left both the level and the wander as they were. This wander, not a
creep of Vref, is what gave the 10.3 uV step of the drift point at slow_cold and 35 C in the CI runs
of commits fc8a0c0 and da74f07. layout/merge_units.py now writes each group of units that share
both nets and their size as one cap_cmim of the summed area, which the kit's area term and its
40 aF/m perimeter term make exact, and signoff simulates that netlist (the extracted key of
sparo_kernel in signoff/sparo.toml). The same point then settled at 399.935 mV, moved by 1 uV or
less from hold end 6 on, and moved by 1 uV with a 10 ns step cap. The merged netlist is the same
circuit, so the 1.1 mV between the two is taken as an error of the unmerged simulation.

End of boost on the drawn kernel
--------------------------------

On the extracted kernel the hold end of frame 2 fell 0.7 mV below that of frame 1 at tt and 35 C,
and Vref needed three more frames to come back (398.78, 398.08, 398.73, 398.82 mV). The schematic
showed no such step. Boost then fell at the clock edge that starts the sample of frame 2, and the
extraction couples boost to obias by 2.1 fF, so the OTA's current was still moving through the
auto-zero. The sequencer now ends boost with the hold of frame 1, a cycle before that sample. With
the unit capacitors merged the hold ends of frames 1 to 4 then read 400.348, 399.880, 399.915 and
399.929 mV, and the whole-circuit points at tt, slow_cold, fast_hot and tt at 0 C settled within
5 uV by their sixth hold end, where they needed eight before. The kernel points, whose boost comes
from a source, still step the hold end of frame 2 by about 0.25 mV at slow_cold and read seven.

Frame 1 above the settled value at ss and 70 C
----------------------------------------------

With slow_hot (ss, 70 C, 1.08 V, slow passives) a locked corner, tb/wake.spice on the tree of
commit 4bb01eb read a wake-up of 60.04 us at 1.08 V and 59.04 us at 1.2 V (signoff sim, extracted
kernel). The hold end of frame 1, the last one with boost, lay 0.60 % and 0.52 % above the settled
value (406.788 against 404.371 mV, and 406.657 against 404.549 mV), so Vref entered its band only
at the hold end of frame 2.

Kernel point decks at ss, 70 C and 1.08 V with codes 4, 4 and 32, with the frames from sources and
boost held high or low through the whole run, settled at 406.655 and 404.404 mV (at 1.32 V 406.642
and 404.715 mV). The gap is a steady state of the two biases, not a settling tail. Saved waveforms
of both runs showed its cause. After the one cycle of transfer, node B, a diode at about 67 nA
there, still sat 24 mV above its final level, and out 78 mV below it, because out slews across C3
and about 0.6 pF of bottom-plate wiring at 1 uA. Each hold then began with a dip of about 8 mV on
vref. The boosted loop (time constant about 2.3 us) removed it within the hold, and the loop at
normal bias (about 6.4 us) left about 2 mV. Frame 0 also ended at 538 mV, because boost's rise
joined the boost sources' 96 um2 of gate, pulled up to vdd, to obias just before frame 0's
auto-zero, and kicked obias up by about 100 mV. Frame 1 carried 0.2 to 0.5 mV of that error.

These attempts were run on the kernel point decks at ss, 70 C and 1.08 V. The gap is the boosted
settled hold end less the normal one.

1. The OTA's NMOS cascode at l=0.5u in place of l=4u, to take its gate capacitance off out: the
   normal-bias hold end moved from 404.404 to 404.348 mV. This was not the cause.
2. Leg B at twice its current, with twice its units so that the density ratio stays 16: gap
   1.08 mV. It costs about 125 nA at tt, which the active current's budget cannot carry, and was
   not taken.
3. Hold from cycle 4, so that the transfer takes cycles 2 and 3: gap 1.09 mV, and 0.34 mV together
   with attempt 2. With hold from cycle 5 the hold end of frame 1 still lay 0.37 % high, because the
   shorter boosted hold removed less of frame 0's error.
4. Attempt 3 with six boost sources of l=1u in place of 24 of l=4u: frame 0 ended at 416.9 mV, and
   frame 1 0.22 % above the settled value.

The fix is attempt 3 with seven boost sources of l=1u, which carry the boost current of the 24
long ones within 5 % at every corner (tb/ota.spice with the input's current printed). On the whole
circuit (signoff sim of tb/wake.spice, extracted kernel) the hold end of frame 1 at slow_hot now
lies 0.19, 0.16 and 0.13 % above the settled value at 1.08, 1.2 and 1.32 V, and wake-up reads
44.04, 43.04 and 27.04 us. The hold loop is closed for 22 us of the 30 after an ADC connection,
where it was 24, and recovery at slow_cold went from 0.361 to 0.471 mV (signoff sim of
tb/main.spice).

Gate-level run of the active testbench
--------------------------------------

With the sequencer decoding hold from cycle 4, the regenerated gate-level netlist stopped in the
logic deck of tb/active.py on a timestep too small at 51.5 us, at a clock edge after ready, and
the active current had no figure (``make records`` on the tree of commit bab2901). Step caps of 8,
12 and 20 ns, clock edges of 1 ns, the clock driven through a kit buffer, rshunt, trap integration
and reltol 1e-5 each stopped as well, between 29 and 58.5 us, always at a clock edge. A step cap
of 5 ns ran through and read 0.2338 uA for the sequencer at tt, and 0.2 ns clock edges at 10 ns
read 0.2332 uA. The deck now runs at 5 ns (commit 5dc9d1a). The netlist of commit 4bb01eb had
stopped at 5 ns and run at 10 ns, so the step cap holds for this netlist only.
