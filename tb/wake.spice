* Sparo wake-up with enable 30 ns before a clock edge
* The sequencer's Icarus model runs once in an ngspice process, so this case is a deck of its own.
* It runs without the ADC's loads, so its settled value comes six hold ends after enable.
.param adc_loads=0
.include frame_bench.spice
.param ten=1.47u
.end
