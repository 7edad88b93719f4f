comparator input-referred noise testbench
* ============================================================================
* noise.sp - input-referred noise from decision probabilities
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.include ../../comparator/comparator.spice
.include noise_sources.inc

* ---- one decision window ---------------------------------------------------
* Each decision is its own short transient from the reset state, as in the
* offset testbench. trrandom keeps drawing across the transients of one run,
* so every decision sees new noise while the run repeats under its seed.
* CLK rises 5 ps in, because ngspice cuts its step again and again in the
* idle reset state. sizer/noise.tcl holds the same window.
.param tedge=50p trise=5p thigh=950p tstep_max={ts_noise}
.param twindow={trise+tedge+thigh}
.param use_in=1 use_out=1 use_reset=1 levels=7 per_level=64 decision_split=20m
.csparam vcm={vcm} supply={vdd} twindow={twindow} tstep_max={tstep_max} tclock={trise}
.csparam level_step={level_step} levels={levels} per_level={per_level}
.csparam use_in={use_in} use_out={use_out} use_reset={use_reset}
.csparam decision_split={decision_split}
.csparam step_read={tstep_at+tstep_width+3p}

* ---- solver ----------------------------------------------------------------
* At KLU's default relative pivot threshold of 1e-3, eight windows of the
* extracted committed design at ff and 85 degC took 2.2 times the Newton
* iterations of ngspice's default sparse solver, and the held-out design of
* doc/design_review.rst DR40 stopped 41 fs into its first window at ss and
* -40 degC with 'Timestep too small'. At a threshold of 1, KLU takes the
* largest pivot of each column, and eight windows at each of the nine points
* of four designs (the committed and held-out designs, and the smallest and
* largest of the sizer's range) took the sparse solver's Newton iterations
* exactly. At 0.1, 10 of those 36 took up to 46 % more. KLU stays, because
* on the largest design it took less time than the sparse solver at all nine
* points.
.option klu pivrel=1

* ---- sources ---------------------------------------------------------------
VDD   vdd   0    {vdd}
VCLK  clk   0    pulse(0 {vdd} {trise} {tedge} {tedge} {thigh} {4*twindow})
VINP  inp0  0    dc {vcm}
VINN  inn0  0    dc {vcm}

* ---- random sources --------------------------------------------------------
* Unit sources are scaled by gains that the control script sets, so the
* noiseless trip point is found with every gain at zero and no reparse.
VRIP  rip   0    dc 0 trrandom(2 {ts_noise} {td_noise} 1 0)
VRIN  rin   0    dc 0 trrandom(2 {ts_noise} {td_noise} 1 0)
VROP  rop   0    dc 0 trrandom(2 {ts_noise} {td_noise} 1 0)
VRON  ron   0    dc 0 trrandom(2 {ts_noise} {td_noise} 1 0)
VRXP  rxp   0    dc 0 trrandom(2 {4*twindow} 0 1 0)
VRXN  rxn   0    dc 0 trrandom(2 {4*twindow} 0 1 0)
VGIN  gin   0    dc 0
VGOUT gout  0    dc 0
VGRST grst  0    dc 0

BNIP  inp   inp0 v = v(rip) * v(gin) * {sigma_in}
BNIN  inn   inn0 v = v(rin) * v(gin) * {sigma_in}
BNOP  0     outp i = v(rop) * v(gout) * {sigma_out}
BNON  0     outn i = v(ron) * v(gout) * {sigma_out}

* The reset step is a charge into XP and XN, placed after M7 and M8 have
* turned off, because a step on the clock edge partly drains back. Each
* charge passes through a 1 aF capacitor from a voltage that ramps from
* tstep_at over tstep_width + 2 ps, the span of the current pulse that it
* replaced. A capacitor passes C times its voltage step whatever time points
* the solver takes, and the ramp's two corners restart the step where the
* pulse's four did. The capacitors add 1 aF to the 13 fF or more of XP and
* XN.
.param c_step=1a tstep_end={tstep_at+tstep_width+2p}
VSTEP step  0    pwl(0 0 {tstep_at} 0 {tstep_end} 1)
BSXP  sxp   0    v = v(rxp) * v(grst) * v(step) * {charge_step / c_step}
BSXN  sxn   0    v = v(rxn) * v(grst) * v(step) * {charge_step / c_step}
CSXP  sxp   xdut.xp {c_step}
CSXN  sxn   xdut.xn {c_step}

* ---- device under test -----------------------------------------------------
XDUT  inp inn clk outp outn vdd 0 comparator
CLP   outp  0    10f
CLN   outn  0    10f
EOUT  output_split 0 outp outn 1

* ---- reset state -----------------------------------------------------------
* Without these nodesets the operating point of a window needs gmin stepping,
* and on some netlists source stepping as well. DP and DN are left out,
* because every input unit has its own drain node and the extracted netlist
* names them otherwise.
.nodeset v(xdut.xp)={vdd} v(xdut.xn)={vdd} v(xdut.tp)=0.2 v(xdut.tn)=0.2
+ v(outp)=0 v(outn)=0

.control
* A window stops once OUTP and OUTN are decision_split apart, and one that
* ends short of it counts as a zero. In traces of 1,344 decisions at five
* points the split never fell back once past 10 mV, so 20 mV is settled.
* No window stops before step_read, so the reset step is read in every one.
let split_low = -decision_split
stop when v(output_split) > $&decision_split when time > $&step_read
stop when v(output_split) < $&split_low when time > $&step_read

let vdiff_now = 0
let vinp_now = 0
let vinn_now = 0
let points = 0
let decision = 0
let decisions = 0

* ---- noiseless trip point ---------------------------------------------------
* Bisection between -50 and +50 mV with every gain at zero. A comparator
* whose trip point lies outside that bracket fails the run.
let lo = -0.05
let hi = 0.05
let probe = 0
while probe < 2
  let vdiff_now = hi
  if probe = 1
    let vdiff_now = lo
  end
  let vinp_now = vcm + vdiff_now / 2
  let vinn_now = vcm - vdiff_now / 2
  alter vinp dc = $&vinp_now
  alter vinn dc = $&vinn_now
  tran $&tstep_max $&twindow
  if vecmax(time) < tclock
    tran $&tstep_max $&twindow
  end
  let points = length(v(output_split))
  let decision = 0
  if v(output_split)[points - 1] > decision_split
    let decision = 1
  end
  destroy all
  let decisions = decisions + 1
  if probe = 0
    if decision = 0
      echo noise: no OUTP decision at +50 mV
      quit 1
    end
  else
    if decision = 1
      echo noise: an OUTP decision at -50 mV
      quit 1
    end
  end
  let probe = probe + 1
end
while hi - lo > 0.5e-4
  let vdiff_now = (lo + hi) / 2
  let vinp_now = vcm + vdiff_now / 2
  let vinn_now = vcm - vdiff_now / 2
  alter vinp dc = $&vinp_now
  alter vinn dc = $&vinn_now
  tran $&tstep_max $&twindow
  if vecmax(time) < tclock
    tran $&tstep_max $&twindow
  end
  let points = length(v(output_split))
  let decision = 0
  if v(output_split)[points - 1] > decision_split
    let decision = 1
  end
  destroy all
  let decisions = decisions + 1
  if decision = 1
    let hi = vdiff_now
  else
    let lo = vdiff_now
  end
end
let trip = (lo + hi) / 2
let trip_mv = trip * 1000

* ---- levels about the trip point ----------------------------------------------
alter vgin dc = $&use_in
alter vgout dc = $&use_out
alter vgrst dc = $&use_reset
echo decision_levels = $&levels
let step_pooled = 0
let draw_sum = 0
let draw_squares = 0
let draw_now = 0
let step_sum = 0
let step_squares = 0
let step_split = 0
let level = 0
let ones = 0
let taken = 0
let level_mv = 0
while level < levels
  let vdiff_now = trip + (level - (levels - 1) / 2) * level_step
  let vinp_now = vcm + vdiff_now / 2
  let vinn_now = vcm - vdiff_now / 2
  alter vinp dc = $&vinp_now
  alter vinn dc = $&vinn_now
  let ones = 0
  let taken = 0
  let step_sum = 0
  let step_squares = 0
  while taken < per_level
    tran $&tstep_max $&twindow
    if vecmax(time) < tclock
      tran $&tstep_max $&twindow
    end
    let points = length(v(output_split))
    let split = v(xdut.xp) - v(xdut.xn)
    meas tran step_split find split at=step_read
    let step_sum = step_sum + step_split
    let step_squares = step_squares + step_split^2
    let draw = v(rxp) - v(rxn)
    meas tran draw_now find draw at=step_read
    let draw_sum = draw_sum + draw_now
    let draw_squares = draw_squares + draw_now^2
    if v(output_split)[points - 1] > decision_split
      let ones = ones + 1
    end
    destroy all
    let taken = taken + 1
  end
  let decisions = decisions + per_level
  let step_pooled = step_pooled + step_squares - step_sum^2 / per_level
  let level = level + 1
  let level_mv = vdiff_now * 1000
  echo decision_record $&level $&level_mv $&ones $&per_level
end

* ---- figures ---------------------------------------------------------------
* The split of XP and XN just after the reset step, pooled within the levels
* so that the input steps add nothing, holds the injected steps against the
* reset .noise.
let step_variance = step_pooled / (levels * (per_level - 1))
let counted = levels * per_level
let draw_variance = (draw_squares - draw_sum^2 / counted) / (counted - 1)
print trip_mv
print decisions
print step_variance
print draw_variance
.endc

.end
