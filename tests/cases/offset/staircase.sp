comparator offset by a staircase input
* ============================================================================
* staircase.sp - comparator offset from one clocked transient
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.include ../../../comparator/comparator.spice

* ---- clock and staircase ---------------------------------------------------
* The input moves by vstep in the middle of each reset phase, so it is flat
* through every evaluation. steps + 1 decisions from vstart upward.
.param tper=2n tedge=50p tstart=1n
.param thigh={tper/2-tedge}
.csparam tper={tper} tstart={tstart} thigh={thigh} tedge={tedge}
.csparam vstart={vstart} vstep={vstep} steps={steps} supply={vdd}

VDD   vdd   0    {vdd}
VCLK  clk   0    pulse(0 {vdd} {tstart} {tedge} {tedge} {thigh} {tper})
BIN   vd    0    v = vstart + vstep * max(0, floor((time - tstart + tper/4) / tper))
EINP  inp   0    vol = '{vcm} + v(vd)/2'
EINN  inn   0    vol = '{vcm} - v(vd)/2'

XDUT  inp inn clk outp outn vdd 0 comparator
CLP   outp  0    10f
CLN   outn  0    10f

.tran 10p {tstart+(steps+1)*tper}

.control
run

* ---- decisions at the end of each evaluation -------------------------------
* The trip point lies midway between the last decision equal to the first one
* and the first that differs, which also holds where decisions alternate near
* the trip point.
let cycle = 0
let first_decision = -1
let last_same = -1
let first_other = -1
let changes = 0
let previous = -1
while cycle <= steps
  let at = tstart + cycle * tper + tedge + thigh
  meas tran outp_at find v(outp) at=$&at
  meas tran outn_at find v(outn) at=$&at
  let decision = 0
  if outp_at > outn_at
    let decision = 1
  end
  if cycle = 0
    let first_decision = decision
  end
  if decision = first_decision
    let last_same = cycle
  else
    if first_other < 0
      let first_other = cycle
    end
  end
  if cycle > 0
    if decision <> previous
      let changes = changes + 1
    end
  end
  let previous = decision
  let cycle = cycle + 1
end

* ---- figures ---------------------------------------------------------------
* Without a change of decision the staircase missed the trip point, and 1 V
* stands in for it.
let staircase_mv = 1000
if first_other > 0
  let staircase_mv = (vstart + (last_same + first_other) / 2 * vstep) * 1000
end
print changes
print staircase_mv
.endc

.end
