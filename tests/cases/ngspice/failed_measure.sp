failed measure case
* ============================================================================
* failed_measure.sp - a measure that finds no crossing, then a figure
* ============================================================================

V1 a 0 pwl(0 0 10n 1)
R1 a 0 1k
.tran 0.1n 10n

.control
run
let crossing = -1
meas tran crossing when v(a)=2 rise=1
let figure = 7
print figure
print crossing
.endc

.end
