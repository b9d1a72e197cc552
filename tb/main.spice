* Sparo whole-circuit wake-up and recovery
.param adc_loads=1
.include frame_bench.spice
.end
