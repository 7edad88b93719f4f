recovered operating point case
* ============================================================================
* recovered_op.sp - gmin stepping fails, source stepping completes
* ============================================================================

* The exponential load has no junction limiting, so Newton from 0 V and both
* gmin methods overshoot to near 8 V and run out of iterations on the way
* down. Source stepping reaches 8 V from the solutions at lower supplies.
V1 a 0 8
R1 a b 1
B1 b 0 i = 1e-14 * (exp(v(b) / 0.026) - 1)
C1 b 0 1p
.tran 1n 10n

.control
run
let figure = v(b)[length(v(b)) - 1]
print figure
.endc

.end
