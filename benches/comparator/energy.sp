comparator energy testbench
* ============================================================================
* energy.sp - comparator energy per decision, supply and clock
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.include ../../comparator/comparator.spice

* ---- clock and timing, input sign alternating ------------------------------
.param tper={1/fclk} tedge=50p tstart=0.5n
.param thigh={tper/2-tedge}
.param decisions=16 warmup=2
.param tfirst={tstart+warmup*tper} tlast={tstart+(warmup+decisions)*tper}
.param vstep=0.01
.csparam tper={tper} tedge={tedge} thigh={thigh} tfirst={tfirst} tlast={tlast}
.csparam decisions={decisions} supply={vdd}

* ---- sources ---------------------------------------------------------------
VDD   vdd   0    {vdd}
VCLK  clk   0    pulse(0 {vdd} {tstart} {tedge} {tedge} {thigh} {tper})
VINP  inp   0    pulse({vcm+vstep/2} {vcm-vstep/2} {tstart+0.75*tper} {tedge} {tedge} {tper-tedge} {2*tper})
VINN  inn   0    pulse({vcm-vstep/2} {vcm+vstep/2} {tstart+0.75*tper} {tedge} {tedge} {tper-tedge} {2*tper})

* ---- device under test -----------------------------------------------------
XDUT  inp inn clk outp outn vdd 0 comparator
CLP   outp  0    10f
CLN   outn  0    10f

* A 3 ps step moves the energy by under 0.02 % against 1 ps on the extracted
* netlist at four points, for about a third of the CPU time.
.tran 3p {tlast+1p}

.control
run

* ---- supply charge ---------------------------------------------------------
meas tran supply_charge integ i(VDD) from=$&tfirst to=$&tlast

* ---- clock charge, rising edge to falling edge -----------------------------
* An ideal source takes its charge back on the falling edge. A real clock
* driver draws it from the supply and dumps it to ground, so only the charge
* from each rising edge to the next falling edge is counted.
let clock_charge = 0
let cycle = 0
while cycle < decisions
  let rise_at = tfirst + cycle * tper
  let fall_at = rise_at + tedge + thigh
  meas tran edge_charge integ i(VCLK) from=$&rise_at to=$&fall_at
  let clock_charge = clock_charge + edge_charge
  let cycle = cycle + 1
end

* ---- figures ---------------------------------------------------------------
let supply_fj = -supply_charge * supply * 1e15 / decisions
let clock_fj = -clock_charge * supply * 1e15 / decisions
let energy_fj = supply_fj + clock_fj
print supply_fj clock_fj
print energy_fj
.endc

.end
