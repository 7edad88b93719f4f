window average of a held source
* ============================================================================
* window_held.sp - held unit source through an ideal integrator
* ============================================================================
* GINT into CINT integrates v(in) over 1 ns, so the change of v(acc) across a
* window of T is the window average times T / 1 ns. The first run is read on a
* grid of 1/20 sample, so its windows start at 20 phases of the samples. The
* second run is read on the sample grid, so its windows are locked to the
* sample edges.

.option seed=11

VX    in   0    dc 0 trrandom(2 1n 0 1 0)
GINT  0    acc  in 0 1
CINT  acc  0    1n
* DC path only, its time constant is 1e6 s
RINT  acc  0    1e15

.tran 0.05n 10u

.control
* ---- windows at every phase ----
run
linearize v(acc)
let integral = v(acc)
let last = length(integral) - 1
let steps = 20
let average = integral[steps,last] - integral[0,last-steps]
let walking_one = mean(average^2) - mean(average)^2
let steps = 40
let average = (integral[steps,last] - integral[0,last-steps]) / 2
let walking_two = mean(average^2) - mean(average)^2
print walking_one
print walking_two

* ---- windows on the sample edges ----
* The second run skips its operating point, because that point would take the
* last held value of the first run and charge CINT through RINT to 1e14 V.
tran 1n 10u 0 1n uic
linearize v(acc)
let integral = v(acc)
let last = length(integral) - 1
let average = integral[1,last] - integral[0,last-1]
let locked_one = mean(average^2) - mean(average)^2
print locked_one
.endc

.end
