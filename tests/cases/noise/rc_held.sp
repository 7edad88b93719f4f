rc noise by a held source
* ============================================================================
* rc_held.sp - 10 kOhm, 1 pF low-pass driven by a held random source
* ============================================================================
* The resistor makes no noise in a transient, so its noise comes from the
* source VNOISE from in to 0, which the test writes into held_source.inc beside
* the deck. The first 10 RC are left out of the figures.

.temp 27
.option seed=7

.include held_source.inc
R1    in   out  10k
C1    out  0    1p

.tran 0.5n 32.1u

.control
run
meas tran output_rms rms v(out) from=100n to=32.1u
meas tran output_mean avg v(out) from=100n to=32.1u
let output_variance = output_rms^2 - output_mean^2
print output_variance
.endc

.end
