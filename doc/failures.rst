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

The self-biased loop sets its current from the difference between an HV and an LV threshold, and
the two do not track. The unit current is 35.5 nA at slow_cold and 260 nA at fast_hot against
126.8 nA at tt (tb/bias.spice). At slow_cold the OTA then settles too slowly for the hold to reach
its value by the end of frame 2, and wake-up, recovery, line regulation, drift and the ready error
miss their limits there. This is open and listed in signoff/pending.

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
