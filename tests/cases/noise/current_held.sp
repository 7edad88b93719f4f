held current source
* ============================================================================
* current_held.sp - held random current into 1 kOhm, 2000 samples
* ============================================================================
* The test writes held_source.inc beside the deck. It holds INOISE from 0 to
* out, and at times a voltage source that shares its sample edges.

.option seed=3

.include held_source.inc
ROUT  out  0    1k

.tran 0.1u 2m

.control
run
meas tran output_rms rms v(out) from=0 to=2m
meas tran output_mean avg v(out) from=0 to=2m
let output_variance = output_rms^2 - output_mean^2
print output_variance
.endc

.end
