* Sparo wake-up with enable 30 ns before a clock edge
* The sequencer's Icarus model runs once in an ngspice process, so this case is a deck of its own.
.include frame_bench.spice
.param ten=1.47u
.end
