* Sparo whole-circuit wake-up and recovery
.include frame_bench.spice
.end
