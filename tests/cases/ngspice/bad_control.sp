control error case
* ============================================================================
* bad_control.sp - a control line that names a missing vector
* ============================================================================

V1 a 0 1
R1 a 0 1k
.tran 1n 10n

.control
run
let figure = missing_vector * 2
print figure
.endc

.end
