* Sparo stand-in with known waveforms
* Frame k ends where ph falls at 3.5 us + 16k us. Vref steps 0.5 us after each fall, so a reading at
* the wrong edge or frame gives another value.
.param hold_end6=0.4015
.param hold_end8=0.4002

.subckt sparo vdd vss en clk ptat_code2 ptat_code1 ptat_code0 ctat_code2 ctat_code1 ctat_code0
+ value_code5 value_code4 value_code3 value_code2 value_code1 value_code0 vref ready

* Rail and reset
vrail vdd_gated vss pwl(0 0 1.5u 0 2.0u 1.2)
vreset reset_n vss pwl(0 0 2.3u 0 2.305u 1.2)

* Hold phases, cycles 3 to 15 of each frame
vph ph vss pwl(0 0
+ 6.5u 0 6.505u 1.2 19.5u 1.2 19.505u 0
+ 22.5u 0 22.505u 1.2 35.5u 1.2 35.505u 0
+ 38.5u 0 38.505u 1.2 51.5u 1.2 51.505u 0
+ 54.5u 0 54.505u 1.2 67.5u 1.2 67.505u 0
+ 70.5u 0 70.505u 1.2 83.5u 1.2 83.505u 0
+ 86.5u 0 86.505u 1.2 99.5u 1.2 99.505u 0
+ 102.5u 0 102.505u 1.2 115.5u 1.2 115.505u 0
+ 118.5u 0 118.505u 1.2 131.5u 1.2 131.505u 0)

* Auto-zero phases, cycles 0 and 1 of each frame
vp1 p1e vss pwl(0 0
+ 3.5u 0 3.505u 1.2 5.5u 1.2 5.505u 0
+ 19.5u 0 19.505u 1.2 21.5u 1.2 21.505u 0
+ 35.5u 0 35.505u 1.2 37.5u 1.2 37.505u 0
+ 51.5u 0 51.505u 1.2 53.5u 1.2 53.505u 0
+ 67.5u 0 67.505u 1.2 69.5u 1.2 69.505u 0)

* Ready at cycle 32
vready ready vss pwl(0 0 35.5u 0 35.505u 1.2)

* Vref, one value per frame
vvref vref_source vss pwl(0 0
+ 4u 0 4.005u 0.200 20u 0.200 20.005u 0.396 36u 0.396 36.005u 0.401 52u 0.401 52.005u 0.400
+ 68u 0.400 68.005u 0.400 84u 0.400 84.005u {hold_end6} 100u {hold_end6} 100.005u 0.400
+ 116u 0.400 116.005u {hold_end8})
rvref vref_source vref 1

* Core node A rises 100 uV/us and X falls 300 uV/us near the end of the fourth p1e
vcore_a core_a vss pwl(0 0.33 53.0u 0.33 53.6u 0.33006)
vx x vss pwl(0 0.30 53.0u 0.30 53.6u 0.29982)
.ends sparo
