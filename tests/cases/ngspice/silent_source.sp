silent source stepping case
* ============================================================================
* silent_source.sp - gmin stepping fails, fixed source steps report nothing
* ============================================================================

* With srcsteps above 1, ngspice steps the sources in fixed steps and prints
* no outcome when they succeed.
V1 a 0 8
R1 a b 1
B1 b 0 i = 1e-14 * (exp(v(b) / 0.026) - 1)
C1 b 0 1p
.options srcsteps=3
.tran 1n 10n

.control
run
let figure = v(b)[length(v(b)) - 1]
print figure
.endc

.end
