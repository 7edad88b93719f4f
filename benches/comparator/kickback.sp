comparator kickback testbench
* ============================================================================
* kickback.sp - comparator kickback at each input through rsource
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.include ../../comparator/comparator.spice

* ---- clock and timing ------------------------------------------------------
.param tper=2n tedge=50p tstart=0.5n cycles=4
.param thigh={tper/2-tedge}
.param voffset=0.005

* ---- sources ---------------------------------------------------------------
VDD   vdd   0    {vdd}
VCLK  clk   0    pulse(0 {vdd} {tstart} {tedge} {tedge} {thigh} {tper})
VSP   srcp  0    {vcm+voffset}
VSN   srcn  0    {vcm-voffset}
RSP   srcp  inp  {rsource}
RSN   srcn  inn  {rsource}

* ---- device under test -----------------------------------------------------
XDUT  inp inn clk outp outn vdd 0 comparator
CLP   outp  0    10f
CLN   outn  0    10f

* A 3 ps step moves the kick by under 0.1 mV against 1 ps on the extracted
* netlist at four points, for under half the CPU time.
.tran 3p {tstart+cycles*tper}

.control
run
let kick_p = abs(v(inp) - v(srcp))
let kick_n = abs(v(inn) - v(srcn))
let kickback_p_mv = vecmax(kick_p) * 1000
let kickback_n_mv = vecmax(kick_n) * 1000
let kickback_mv = kickback_p_mv
if kickback_n_mv > kickback_mv
  let kickback_mv = kickback_n_mv
end
print kickback_p_mv kickback_n_mv
print kickback_mv
.endc

.end
