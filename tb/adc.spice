* ADC sampling input
* A 1 pF cap_cmim that is reset to ground and then connected to vref for 1 us, through kit switches.
.subckt adc_sampler vref connect reset vss
xswitch vref connect sample vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xreset sample reset vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcap sample vss cap_cmim w=25.77u l=25.77u
.ends adc_sampler
