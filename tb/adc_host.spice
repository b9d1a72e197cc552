* Sparo bench ADC host
* The host counts the rising edges of hold (cycle 4) once ready is up, so frame 2, where ready rises,
* counts 1. The ADC connects in cycle 15 (core_on high and sample low) of every second frame from
* there, counts 1, 3 and 5 (frames 2, 4 and 6), while allow is high. It connects for 1 us from 100 ns
* after the clock edge, so ph has opened first. Its sampler is released from ground at that clock
* edge and grounded again 100 ns after it disconnects.
.subckt adc_host ready hold core_on sample allow adc_connect adc_reset
ahost_in [ready hold core_on sample allow] [ready_d hold_d core_on_d sample_d allow_d] host_in
aready_n ready_d ready_n_d host_inverter

* Count frames
acount0 high_d hold_d NULL ready_n_d count0_d count0_n_d host_toggle
acount1 high_d count0_n_d NULL ready_n_d count1_d count1_n_d host_toggle
acount2 high_d count1_n_d NULL ready_n_d count2_d count2_n_d host_toggle
acount3 high_d count2_n_d NULL ready_n_d count3_d count3_n_d host_toggle
ahigh high_d host_high

* Load the odd counts below 7
aupper [count1_d count2_d] upper_d host_nand
aload [count0_d upper_d count3_n_d allow_d] load_frame_d host_and

* Connect in cycle 15 of a load frame
asample_n sample_d sample_n_d host_inverter
aconnect [ready_d load_frame_d core_on_d sample_n_d] connect_early_d host_and
adelay connect_early_d connect_d host_delay
* Release the sampler only around its connection
* A sampler left floating through a hold phase changes what its off switch leaks from vref, which
* moved the hold end just before the first load at fast_hot. The ground comes back 100 ns after the
* sampler has disconnected, so the two switches never conduct together.
adelay_late connect_d connect_late_d host_delay
areset_n [connect_early_d connect_d connect_late_d] reset_d host_nor
ahost_out [connect_d reset_d] [connect_drive reset_drive] host_out
rconnect connect_drive adc_connect 1k
rreset reset_drive adc_reset 1k

.model host_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model host_inverter d_inverter
.model host_and d_and
.model host_nand d_nand
.model host_nor d_nor
.model host_high d_pullup
.model host_toggle d_tff
.model host_delay d_buffer rise_delay=100n fall_delay=100n
.model host_out dac_bridge out_low=0 out_high={vdrive} t_rise=5n t_fall=5n
.ends adc_host
