comparator input charge at the clock edges
* ============================================================================
* kickcharge.sp - charge each clock edge draws from an ideal input
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.include ../../comparator/comparator.spice

* ---- clock and timing, second cycle measured --------------------------------
.param tper=2n tedge=50p tstart=0.5n window=0.5n
.param thigh={tper/2-tedge}
.param trise={tstart+tper} tfall={tstart+tper+tedge+thigh}
.csparam trise={trise} tfall={tfall} window={window}

* ---- sources ---------------------------------------------------------------
VDD   vdd   0    {vdd}
VCLK  clk   0    pulse(0 {vdd} {tstart} {tedge} {tedge} {thigh} {tper})
VINP  inp   0    {vcm}
VINN  inn   0    {vcm}

* ---- device under test -----------------------------------------------------
XDUT  inp inn clk outp outn vdd 0 comparator
CLP   outp  0    10f
CLN   outn  0    10f

.tran 1p {tstart+2*tper}

.control
run

* ---- charge and peak current of each edge ---------------------------------
* The charge is counted into the comparator from each edge on, and its
* extreme within the window is the kick, because the gate charge that M1
* loses at the edge flows back once XP has fallen.
let into = -i(vinp)
let into_abs = abs(into)
let charge = integ(into)
let rise_end = trise + window
let fall_end = tfall + window
meas tran rise_base find charge at=$&trise
meas tran fall_base find charge at=$&tfall
let rise_charge = charge - rise_base
let fall_charge = charge - fall_base
meas tran rise_high max rise_charge from=$&trise to=$&rise_end
meas tran rise_low  min rise_charge from=$&trise to=$&rise_end
meas tran fall_high max fall_charge from=$&tfall to=$&fall_end
meas tran fall_low  min fall_charge from=$&tfall to=$&fall_end
meas tran rise_peak max into_abs from=$&trise to=$&rise_end
meas tran fall_peak max into_abs from=$&tfall to=$&fall_end

* ---- figures ---------------------------------------------------------------
* The time is that of a square pulse of the peak current with the same charge.
let rise_kick = rise_high
if abs(rise_low) > abs(rise_high)
  let rise_kick = rise_low
end
let fall_kick = fall_high
if abs(fall_low) > abs(fall_high)
  let fall_kick = fall_low
end
let rise_fc = rise_kick * 1e15
let fall_fc = fall_kick * 1e15
let rise_time_ps = abs(rise_kick) / rise_peak * 1e12
let fall_time_ps = abs(fall_kick) / fall_peak * 1e12
print rise_fc rise_time_ps
print fall_fc fall_time_ps
.endc

.end
