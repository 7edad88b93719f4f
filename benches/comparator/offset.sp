comparator offset testbench
* ============================================================================
* offset.sp - comparator input offset by bracket and bisection
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.include ../../comparator/comparator.spice

* ---- one decision window ---------------------------------------------------
* Every decision is its own short transient from the reset state, so no deck
* is parsed again and the mismatch of the sample holds throughout. The output
* is read where a 500 MHz clock would end the evaluation phase.
.param tedge=50p trise=20p thigh=950p tstep=10p
.param twindow={trise+tedge+thigh}
.csparam vcm={vcm} supply={vdd} twindow={twindow} tstep={tstep} tclock={trise}

* KLU took about 30 % less CPU time than the default sparse solver on the
* extracted cell, with the same offset in all 360 samples of the nine points.
.option klu

* ---- sources ---------------------------------------------------------------
VDD   vdd   0    {vdd}
VCLK  clk   0    pulse(0 {vdd} {trise} {tedge} {tedge} {thigh} {4*twindow})
VINP  inp   0    dc {vcm}
VINN  inn   0    dc {vcm}

* ---- device under test -----------------------------------------------------
XDUT  inp inn clk outp outn vdd 0 comparator
CLP   outp  0    10f
CLN   outn  0    10f

.control
* ---- early end of a decision ------------------------------------------------
* A decision window stops as soon as one output passes three quarters of the
* supply, which cut the CPU time of a sample by about a quarter in a trial.
let stop_level = 0.75 * supply
stop when v(outp) > $&stop_level
stop when v(outn) > $&stop_level

* ---- bracket ends and resolution --------------------------------------------
compose ends values 0.05 0.1 0.2 0.4 0.6
let resolution = 1e-4
let last_end = length(ends) - 1

* Modes: 0 first high end, 1 first low end, 2 widen high, 3 widen low,
* 4 bisect, 5 done. lo holds the largest input that gave OUTN, hi the
* smallest that gave OUTP.
let mode = 0
let wide = 0
let lo = -ends[0]
let hi = ends[0]
let decided_high = 0
let decisions = 0
let offset_clamped = 0
let clamp_at = 0

* Each tran adds a plot, which is destroyed once its decision is read. Every
* vector of the loop is made here first, in the constants plot, so that it
* outlives those plots.
let vdiff_now = 0
let vinp_now = 0
let vinn_now = 0
let points = 0
let outp_end = 0
let outn_end = 0
let decision = 0

while mode < 5
  * ---- next input ----
  let vdiff_now = (lo + hi) / 2
  if mode = 0
    let vdiff_now = hi
  end
  if mode = 1
    let vdiff_now = lo
  end
  if mode = 2
    let vdiff_now = ends[wide]
  end
  if mode = 3
    let vdiff_now = -ends[wide]
  end

  * ---- one decision ----
  let vinp_now = vcm + vdiff_now / 2
  let vinn_now = vcm - vdiff_now / 2
  alter vinp dc = $&vinp_now
  alter vinn dc = $&vinn_now
  tran $&tstep $&twindow
  * A stop met on the last point of a window stays pending and ends the next
  * tran at its first point, so such a window is run again.
  if vecmax(time) < tclock
    tran $&tstep $&twindow
  end
  let points = length(v(outp))
  let outp_end = v(outp)[points - 1]
  let outn_end = v(outn)[points - 1]
  let decision = 0
  if outp_end > outn_end
    if outp_end > supply / 2
      let decision = 1
    end
  end
  destroy all
  let decisions = decisions + 1

  * ---- update the bracket ----
  * The modes are handled from the last to the first, so a mode set in this
  * pass is not handled again before the next decision.
  if mode = 4
    if decision = 1
      let hi = vdiff_now
    else
      let lo = vdiff_now
    end
    if hi - lo < resolution * 1.0001
      let mode = 5
    end
  end
  if mode = 3
    if decision = 1
      let hi = vdiff_now
      if wide = last_end
        let mode = 5
        let offset_clamped = 1
        let clamp_at = -ends[last_end]
      else
        let wide = wide + 1
      end
    else
      let lo = vdiff_now
      let mode = 4
    end
  end
  if mode = 2
    if decision = 1
      let hi = vdiff_now
      let mode = 4
    else
      let lo = vdiff_now
      if wide = last_end
        let mode = 5
        let offset_clamped = 1
        let clamp_at = ends[last_end]
      else
        let wide = wide + 1
      end
    end
  end
  if mode = 1
    * A comparator that decides OUTP at the low end and OUTN at the high end
    * has no offset to find, so it is clamped at the high end.
    if decided_high = 1
      if decision = 1
        let hi = vdiff_now
        let mode = 3
        let wide = 1
      else
        let mode = 4
      end
    else
      if decision = 1
        let mode = 5
        let offset_clamped = 1
        let clamp_at = ends[last_end]
      else
        let lo = ends[0]
        let mode = 2
        let wide = 1
      end
    end
  end
  if mode = 0
    let decided_high = decision
    let mode = 1
  end
end

* ---- figures ---------------------------------------------------------------
let offset_mv = (lo + hi) / 2 * 1000
if offset_clamped = 1
  let offset_mv = clamp_at * 1000
end
print decisions
print offset_clamped
print offset_mv
.endc

.end
