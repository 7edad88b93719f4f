no dc solution case
* ============================================================================
* no_solution.sp - two sources of different value in parallel
* ============================================================================

V1 a 0 1
V2 a 0 2
R1 a 0 1k
.tran 1n 10n

.control
run
let figure = v(a)[length(v(a)) - 1]
print figure
.endc

.end
