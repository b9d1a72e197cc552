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
