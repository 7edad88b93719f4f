comparator decision phases and charge split
* ============================================================================
* phases.sp - delay and charge of one decision, split by phase
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.include ../../comparator/comparator.spice

* ---- clock and timing, two warm-up cycles, third cycle measured ------------
.param tper={1/fclk} tedge=50p tstart=0.5n
.param thigh={tper/2-tedge}
.param trise={tstart+2*tper} tfall={tstart+2*tper+tedge+thigh} tend={tstart+3*tper}
.csparam trise={trise} tfall={tfall} tend={tend} tedge={tedge} supply={vdd}
.csparam xtrip={vdd-vswing} outtrip={vlatch} vdiff_now={vdiff}

* ---- sources ---------------------------------------------------------------
VDD   vdd   0    {vdd}
VCLK  clk   0    pulse(0 {vdd} {tstart} {tedge} {tedge} {thigh} {tper})
VINP  inp   0    {vcm+vdiff/2}
VINN  inn   0    {vcm-vdiff/2}

* ---- device under test -----------------------------------------------------
XDUT  inp inn clk outp outn vdd 0 comparator
CLP   outp  0    10f
CLN   outn  0    10f

.tran 1p {tend}

.control
run

* ---- delay phases ----------------------------------------------------------
* xtrip is where M17 starts to conduct and outtrip the threshold of M11, so
* the three phases are the integration, the rise of both outputs to where the
* latch has gain, and the regeneration.
let common = (v(outp) + v(outn)) / 2
let split = v(outp) - v(outn)
meas tran clock_at   when v(clk)=0.6 rise=3
meas tran trip_at    when v(xdut.xp)=xtrip fall=1 from=$&trise
meas tran common_at  when common=outtrip rise=1 from=$&trise
meas tran decided_at when v(outp)=0.6 rise=1 from=$&trise
meas tran split_at_common find split at=common_at
let first_split = v(xdut.xn) - v(xdut.xp)
meas tran split_at_trip find first_split at=trip_at
meas tran losing_peak max v(outn) from=$&trise to=$&tfall
let edge_end = trise + tedge
meas tran xp_at_edge find v(xdut.xp) at=edge_end

* ---- charge by phase -------------------------------------------------------
meas tran evaluation_charge integ i(VDD) from=$&trise to=$&tfall
meas tran reset_charge      integ i(VDD) from=$&tfall to=$&tend
meas tran clock_charge      integ i(VCLK) from=$&trise to=$&tfall

* ---- figures ---------------------------------------------------------------
let integration_ps = (trip_at - clock_at) * 1e12
let common_ps = (common_at - trip_at) * 1e12
let regeneration_ps = (decided_at - common_at) * 1e12
let delay_ps = (decided_at - clock_at) * 1e12
let split_mv = split_at_common * 1e3
let trip_gain = split_at_trip / vdiff_now
let losing_mv = losing_peak * 1e3
let edge_mv = xp_at_edge * 1e3
let evaluation_fj = -evaluation_charge * supply * 1e15
let reset_fj = -reset_charge * supply * 1e15
let clock_fj = -clock_charge * supply * 1e15
print integration_ps common_ps regeneration_ps delay_ps
print split_mv losing_mv edge_mv trip_gain
print evaluation_fj reset_fj clock_fj
.endc

.end
