comparator yardstick deck
* ============================================================================
* yardstick.sp - frozen delay run for timing the machine
* ============================================================================
* A copy of benches/comparator/delay.sp at commit 16edb6a with the point and
* the row parameters written in. The netlist is copied beside it.

.lib cornerMOSlv.lib mos_tt
.include comparator.spice
.temp 27
.param vdd=1.2 vcm=0.7 vdiff=0.01

* ---- clock and timing ------------------------------------------------------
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

.tran 1p {tstart+4*tper}

.control
run

* ---- crossings -------------------------------------------------------------
meas tran clk_plus   when v(clk)=0.6 rise=3
meas tran clk_minus  when v(clk)=0.6 rise=4
meas tran out_plus   when v(outp)=0.6 rise=1 from=clk_plus
meas tran out_minus  when v(outn)=0.6 rise=1 from=clk_minus

* ---- figures ---------------------------------------------------------------
let delay_plus_ps = (out_plus - clk_plus) * 1e12
let delay_minus_ps = (out_minus - clk_minus) * 1e12
print delay_plus_ps delay_minus_ps
.endc

.end
