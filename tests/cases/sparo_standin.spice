* Sparo stand-in with known waveforms
* Frame k starts at 8.5 us + 16k us, on a rising clock edge of the bench. ph falls at the end of
* cycle 14 of every frame, and Vref steps 1.5 us after each fall, after any ADC connection, so a reading at the wrong edge or
* frame gives another value.
.param frame0=8.5u
.param settled=0.40002
.param read1=0.4015
.param read2=0.4002

.subckt sparo vdd vss en clk ptat_code2 ptat_code1 ptat_code0 ctat_code2 ctat_code1 ctat_code0
+ value_code5 value_code4 value_code3 value_code2 value_code1 value_code0 vref ready

* Rail and reset
vrail vdd_gated vss pwl(0 0 1.5u 0 2.0u 1.2)
vreset reset_n vss pwl(0 0 2.3u 0 2.305u 1.2)

* Frame signals: hold and ph in cycles 4 to 14, sample and p1e in cycles 0 and 1, core_on in 15, 0 and 1
vph ph vss pulse(0 1.2 {frame0+4u} 5n 5n {11u-5n} 16u)
vhold hold vss pulse(0 1.2 {frame0+4u-10n} 5n 5n {11u-5n} 16u)
vp1e p1e vss pulse(0 1.2 {frame0+2.5n} 5n 5n {2u-5n} 16u)
vsample sample vss pulse(0 1.2 {frame0+2.5n} 5n 5n {2u-5n} 16u)
vcore_on core_on vss pulse(0 1.2 {frame0-1u+2.5n} 5n 5n {3u-5n} 16u)

* Ready at cycle 32
vready ready vss pwl(0 0 {frame0+32u+2.5n} 0 {frame0+32u+7.5n} 1.2)

* Vref, one value per frame
* Frames 0 to 11 end at 0.200, 0.396, 0.401, 0.3975, read1, 0.3978, 0.4001, 0.3976, read2, 0.40005,
* 0.40004 and settled. Frames 3, 5 and 7 follow an ADC connection by 15 us and lie outside the band.
vvref vref_source vss pwl(0 0.200
+ {frame0+16.5u} 0.200 {frame0+16.505u} 0.396
+ {frame0+32.5u} 0.396 {frame0+32.505u} 0.401
+ {frame0+48.5u} 0.401 {frame0+48.505u} 0.3975
+ {frame0+64.5u} 0.3975 {frame0+64.505u} {read1}
+ {frame0+80.5u} {read1} {frame0+80.505u} 0.3978
+ {frame0+96.5u} 0.3978 {frame0+96.505u} 0.4001
+ {frame0+112.5u} 0.4001 {frame0+112.505u} 0.3976
+ {frame0+128.5u} 0.3976 {frame0+128.505u} {read2}
+ {frame0+144.5u} {read2} {frame0+144.505u} 0.40005
+ {frame0+160.5u} 0.40005 {frame0+160.505u} 0.40004
+ {frame0+176.5u} 0.40004 {frame0+176.505u} {settled})
rvref vref_source vref 1

* Core node A rises 100 uV/us and X falls 300 uV/us near the end of the sample of frame 3
vcore_a core_a vss pwl(0 0.33 {frame0+48u+1.5u} 0.33 {frame0+48u+2.1u} 0.33006)
vx x vss pwl(0 0.30 {frame0+48u+1.5u} 0.30 {frame0+48u+2.1u} 0.29982)
.ends sparo
