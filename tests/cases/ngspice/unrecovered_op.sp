unrecovered operating point case
* ============================================================================
* unrecovered_op.sp - every stepping fails, the transient op settles
* ============================================================================

* Node b defeats both gmin methods as in recovered_op.sp. Node c has an
* N-shaped load whose low branch folds at 6 V, and two fixed source steps
* cannot jump from 4 V to 8 V across the fold. The transient operating
* point then settles node c on its high branch.
V1 a 0 8
R1 a b 1
B1 b 0 i = 1e-14 * (exp(v(b) / 0.026) - 1)
C1 b 0 1p
R2 a c 2k
B2 c 0 i = 1e-3 * (v(c)^3 - 4.5 * v(c)^2 + 6 * v(c))
C2 c 0 1p
.options srcsteps=2
.tran 1n 10n

.control
run
let figure = v(c)[length(v(c)) - 1]
print figure
.endc

.end
