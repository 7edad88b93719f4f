comparator offset testbench
* ============================================================================
* offset.sp - comparator input offset by bracket and interpolation
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.include ../../comparator/comparator.spice

* ---- one decision window ---------------------------------------------------
* Every decision is its own short transient from the reset state, so no deck
* is parsed again and the mismatch of the sample holds throughout. The output
* is read where a 500 MHz clock would end the evaluation phase.
.param tedge=50p trise=20p thigh=950p tstep=10p tcoarse=30p
.param twindow={trise+tedge+thigh}
.csparam vcm={vcm} supply={vdd} twindow={twindow} tstep={tstep} tclock={trise}
.csparam tcoarse={tcoarse}

* KLU took about 30 % less CPU time than the default sparse solver on the
* extracted cell, with the same offset in all 360 samples of the nine points.
.option klu

* The outputs sit at ground in the reset state. Their nodeset saves about a
* fifth of the Newton iterations of each operating point.
.nodeset v(outp)=0 v(outn)=0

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
* A decision window stops as soon as one output passes half the supply, where
* the decision rule below is already settled.
let stop_level = 0.5 * supply
stop when v(outp) > $&stop_level
stop when v(outn) > $&stop_level

* ---- bracket ends and resolution --------------------------------------------
compose ends values 0.01 0.1 0.2 0.4 0.6
let resolution = 1e-4
let half = resolution / 2
let guard = 5e-4
let last_end = length(ends) - 1

* Modes: 0 first high end, 1 first low end, 2 widen high, 3 widen low,
* 4 interpolate, 5 done, and 6 and 7 for a widening that resumes. lo holds the largest input that gave OUTN, hi the
* smallest that gave OUTP, and lo2 and hi2 the ends they replaced.
let mode = 0
let wide = 0
let lo = -ends[0]
let hi = ends[0]
let decided_high = 0
let decisions = 0
let offset_clamped = 0
let clamp_at = 0

* ---- end state -------------------------------------------------------------
* Each end keeps the time its decision crossed the stop level, the output
* split at that time, and whether it was decided with the coarse step. The
* counts tell how many decided ends each side has had.
let lo_crossing = 0
let lo_split = 0
let lo_coarse = 0
let lo_index = 0
let lo2 = 0
let lo2_crossing = 0
let lo2_split = 0
let lo_count = 0
let hi_crossing = 0
let hi_split = 0
let hi_coarse = 0
let hi_index = 0
let hi2 = 0
let hi2_crossing = 0
let hi2_split = 0
let hi_count = 0

* ---- interpolation state ---------------------------------------------------
let tau = 1
let reference = 0
let weight_lo = 1
let weight_hi = 1
let last_side = 0
let same_side = 0
let checking = 0
let estimate = 0
let pull_lo = 0
let pull_hi = 0
let delay_lo = 0
let delay_hi = 0
let low_x = 0
let high_x = 0
let probe = 0
let residue = 0
let round = 0

* Each tran adds a plot, which is destroyed once its decision is read. Every
* vector of the loop is made here first, in the constants plot, so that it
* outlives those plots.
let vdiff_now = 0
let vinp_now = 0
let vinn_now = 0
let step_now = 0
let points = 0
let last = 0
let outp_end = 0
let outn_end = 0
let decision = 0
let crossing = 0
let split_size = 0
let split_before = 0
let leader_end = 0
let leader_before = 0
let share = 0
let take = 0
let shift = 0
let take_coarse = 0
let take_index = 0

while mode < 5
  * ---- next input ----
  if mode = 0
    let vdiff_now = ends[0]
  end
  if mode = 1
    let vdiff_now = -ends[0]
  end
  if mode = 2
    let vdiff_now = ends[wide]
  end
  if mode = 3
    let vdiff_now = -ends[wide]
  end

  * ---- estimate ----
  * The regeneration is exponential, so |vdiff - offset| is close to
  * k * split * exp(-crossing / tau) on both sides, and the first estimate is
  * the zero of that figure between the two ends. Illinois weights halve the
  * pull of an end that has stayed put for two trials.
  if mode = 4
    let estimate = (lo + hi) / 2
    let pull_lo = weight_lo * lo_split * exp((reference - lo_crossing) / tau)
    let pull_hi = weight_hi * hi_split * exp((reference - hi_crossing) / tau)
    if pull_lo + pull_hi > 0
      let estimate = lo + (hi - lo) * pull_lo / (pull_lo + pull_hi)
    end

    * With two decided ends on each side, tau drops out and the estimate is
    * the input at which both sides give the same tau. It needs no symmetry
    * between OUTP and OUTN decisions and is found by bisection.
    let delay_lo = lo_crossing - lo2_crossing
    let delay_hi = hi_crossing - hi2_crossing
    if lo_count > 1
      if hi_count > 1
        if delay_lo > 0
          if delay_hi > 0
            if lo_split * lo2_split * hi_split * hi2_split > 0
              let low_x = lo + (hi - lo) * 1e-9
              let high_x = hi - (hi - lo) * 1e-9
              let round = 0
              while round < 40
                let probe = (low_x + high_x) / 2
                let residue = delay_lo * (ln((hi2 - probe) / (hi - probe)) - ln(hi2_split / hi_split))
                let residue = residue - delay_hi * (ln((probe - lo2) / (probe - lo)) - ln(lo2_split / lo_split))
                if residue > 0
                  let high_x = probe
                else
                  let low_x = probe
                end
                let round = round + 1
              end
              let estimate = (low_x + high_x) / 2
            end
          end
        end
      end
    end
    if same_side > 3
      let estimate = (lo + hi) / 2
    end

    * ---- trial input ----
    * The trial is half the resolution from the estimate, on the side away
    * from the last decision, or one resolution from an end that lies within
    * one resolution of it, so an exact estimate closes the bracket in two
    * decisions. Four trials on one side in a row fall back to the midpoint.
    let vdiff_now = estimate + half * last_side
    if estimate - lo < resolution
      let vdiff_now = lo + resolution
    end
    if hi - estimate < resolution
      if hi - estimate < estimate - lo
        let vdiff_now = hi - resolution
      end
    end

    * The coarse step moved the trip point by up to 0.2 mV in a trial, so an
    * end decided with it is decided again with the fine step once the
    * estimate comes within the guard distance of it.
    let checking = 0
    if lo_coarse = 1
      if estimate - lo < guard
        let vdiff_now = lo
        let checking = -1
      end
    end
    if hi_coarse = 1
      if hi - estimate < guard
        let vdiff_now = hi
        let checking = 1
      end
    end
  end

  * ---- one decision ----
  * The bracket ends before interpolation lie far from the trip point in all
  * but rare samples, so they run with the coarse step.
  let step_now = tstep
  if mode < 4
    let step_now = tcoarse
  end
  let vinp_now = vcm + vdiff_now / 2
  let vinn_now = vcm - vdiff_now / 2
  alter vinp dc = $&vinp_now
  alter vinn dc = $&vinn_now
  tran $&tstep $&twindow 0 $&step_now
  * A stop met on the last point of a window stays pending and ends the next
  * tran at its first point, so such a window is run again.
  if vecmax(time) < tclock
    tran $&tstep $&twindow 0 $&step_now
  end
  let points = length(v(outp))
  let last = points - 1
  let outp_end = v(outp)[last]
  let outn_end = v(outn)[last]
  let decision = 0
  if outp_end > outn_end
    if outp_end > supply / 2
      let decision = 1
    end
  end

  * ---- crossing of the stop level ----
  * A window that ran to its end keeps its end time and split.
  let crossing = time[last]
  let split_size = abs(outp_end - outn_end)
  if points > 1
    let leader_end = outp_end
    let leader_before = v(outp)[last - 1]
    if outn_end > outp_end
      let leader_end = outn_end
      let leader_before = v(outn)[last - 1]
    end
    if leader_end > stop_level
      if leader_before < stop_level
        let share = (stop_level - leader_before) / (leader_end - leader_before)
        let crossing = time[last - 1] + share * (time[last] - time[last - 1])
        let split_before = abs(v(outp)[last - 1] - v(outn)[last - 1])
        let split_size = split_before + share * (split_size - split_before)
      end
    end
  end
  destroy all
  let decisions = decisions + 1

  * ---- time constant ----
  * tau is taken as 0.15 of the mean decision time at plus and minus 10 mV,
  * which held within 3 % at tt, ss and ff on a sample near zero. A poor
  * value costs decisions, never accuracy.
  if mode = 1
    let reference = (hi_crossing + crossing) / 2
    let tau = 0.15 * reference
  end

  * ---- new bracket end ----
  * A decision at a new input makes it the end of its side, and the end it
  * replaces is kept for the estimate. A coarse end decided again keeps its
  * place and only takes the fine figures. The first decision, and a second
  * that finds no flip, set their ends in modes 0 and 1 below.
  let take = 0
  if mode > 1
    let take = 2 * decision - 1
  end
  if mode = 1
    if decided_high = 1
      let take = 2 * decision - 1
    end
  end
  let shift = 1
  if mode = 4
    if checking = 1
      if decision = 1
        let shift = 0
      end
    end
    if checking = -1
      if decision = 0
        let shift = 0
      end
    end
  end
  let take_coarse = 0
  if mode < 4
    let take_coarse = 1
  end
  let take_index = wide
  if mode = 1
    let take_index = 0
  end
  if take = 1
    if shift = 1
      let hi2 = hi
      let hi2_crossing = hi_crossing
      let hi2_split = hi_split
      let hi_count = hi_count + 1
    end
    let hi = vdiff_now
    let hi_crossing = crossing
    let hi_split = split_size
    let hi_coarse = take_coarse
    let hi_index = take_index
  end
  if take = -1
    if shift = 1
      let lo2 = lo
      let lo2_crossing = lo_crossing
      let lo2_split = lo_split
      let lo_count = lo_count + 1
    end
    let lo = vdiff_now
    let lo_crossing = crossing
    let lo_split = split_size
    let lo_coarse = take_coarse
    let lo_index = take_index
  end

  * ---- next mode ----
  * The modes are handled from the last to the first, so a mode set in this
  * pass is not handled again before the next decision.
  if mode = 4
    * Illinois weights
    if checking = 0
      if decision = 1
        let weight_hi = 1
        if last_side = 1
          let same_side = 0
        end
        let same_side = same_side + 1
        if same_side > 1
          let weight_lo = weight_lo / 2
        end
        let last_side = -1
      else
        let weight_lo = 1
        if last_side = -1
          let same_side = 0
        end
        let same_side = same_side + 1
        if same_side > 1
          let weight_hi = weight_hi / 2
        end
        let last_side = 1
      end
    end

    * A coarse end that turns over when decided again becomes the other end,
    * and the ladder goes on beyond it, or clamps if it was the last end.
    if checking = 1
      if decision = 0
        let hi_count = 0
        let mode = 6
        let wide = hi_index + 1
        if hi_index = last_end
          let mode = 5
          let offset_clamped = 1
          let clamp_at = ends[last_end]
        end
      end
    end
    if checking = -1
      if decision = 1
        let lo_count = 0
        let mode = 7
        let wide = lo_index + 1
        if lo_index = last_end
          let mode = 5
          let offset_clamped = 1
          let clamp_at = -ends[last_end]
        end
      end
    end
    if mode = 4
      if hi - lo < resolution * 1.0001
        if lo_coarse + hi_coarse = 0
          let mode = 5
        end
      end
    end
  end
  if mode = 3
    if decision = 1
      if wide = last_end
        let mode = 5
        let offset_clamped = 1
        let clamp_at = -ends[last_end]
      else
        let wide = wide + 1
      end
    else
      let mode = 4
    end
  end
  if mode = 2
    if decision = 1
      let mode = 4
    else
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
        let lo2 = vdiff_now
        let lo2_crossing = crossing
        let lo2_split = split_size
        let lo = ends[0]
        let lo_crossing = hi_crossing
        let lo_split = hi_split
        let lo_coarse = 1
        let lo_index = 0
        let lo_count = 2
        let hi_count = 0
        let mode = 2
        let wide = 1
      end
    end
  end
  if mode = 0
    let decided_high = decision
    let hi_crossing = crossing
    let hi_split = split_size
    let hi_coarse = 1
    let hi_index = 0
    let hi_count = decision
    let mode = 1
  end
  * A coarse end that turned over resumes the ladder beyond it. Modes 6 and 7
  * hold that step until here, so it is not taken in the same pass.
  if mode = 6
    let mode = 2
  end
  if mode = 7
    let mode = 3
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
