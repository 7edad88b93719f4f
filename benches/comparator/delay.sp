comparator delay testbench
* ============================================================================
* delay.sp - comparator clock-to-output delay, both signs
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.include ../../comparator/comparator.spice

* ---- clock and timing, two warm-up cycles, then +vdiff and -vdiff ----------
.param tper=2n tedge=50p tstart=0.5n
.param thigh={tper/2-tedge}
.param tplus={tstart+2*tper} tminus={tstart+3*tper}
.param tswap={tplus+0.75*tper}

* ---- sources ---------------------------------------------------------------
VDD   vdd   0    {vdd}
VCLK  clk   0    pulse(0 {vdd} {tstart} {tedge} {tedge} {thigh} {tper})
VINP  inp   0    pwl(0 {vcm+vdiff/2} {tswap} {vcm+vdiff/2} {tswap+tedge} {vcm-vdiff/2})
VINN  inn   0    pwl(0 {vcm-vdiff/2} {tswap} {vcm-vdiff/2} {tswap+tedge} {vcm+vdiff/2})

* ---- device under test -----------------------------------------------------
XDUT  inp inn clk outp outn vdd 0 comparator
CLP   outp  0    10f
CLN   outn  0    10f

* A 3 ps step moves the delay by under 0.05 ps against 1 ps on the extracted
* netlist at four points, for about a third of the CPU time.
.tran 3p {tstart+4*tper}

.control
run

* ---- crossings -------------------------------------------------------------
meas tran clk_plus   when v(clk)=0.6 rise=3
meas tran fall_plus  when v(clk)=0.6 fall=3
meas tran clk_minus  when v(clk)=0.6 rise=4
meas tran fall_minus when v(clk)=0.6 fall=4

* A missing crossing leaves the preset value, so it reads as a wrong decision
* at 1000 ps and fails the row instead of voiding the run.
let out_plus = -1
let out_minus = -1
meas tran out_plus  when v(outp)=0.6 rise=1 from=clk_plus to=fall_plus
meas tran out_minus when v(outn)=0.6 rise=1 from=clk_minus to=fall_minus

* ---- figures ---------------------------------------------------------------
let wrong_decisions = 0
let delay_plus_ps = 1000
let delay_minus_ps = 1000
if out_plus > 0
  let delay_plus_ps = (out_plus - clk_plus) * 1e12
else
  let wrong_decisions = wrong_decisions + 1
end
if out_minus > 0
  let delay_minus_ps = (out_minus - clk_minus) * 1e12
else
  let wrong_decisions = wrong_decisions + 1
end
let delay_ps = delay_plus_ps
if delay_minus_ps > delay_ps
  let delay_ps = delay_minus_ps
end

print delay_plus_ps delay_minus_ps
print delay_ps
print wrong_decisions
.endc

.end
