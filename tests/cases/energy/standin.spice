* ============================================================================
* standin.spice - comparator stand-in with a known supply and clock load
* ============================================================================
* rsupply draws vdd / rsupply from VDD at all times. cclock and rclock load
* the clock, so the charge each rising edge delivers is known.

.subckt comparator INP INN CLK OUTP OUTN VDD VSS
RSUP  VDD   VSS  {rsupply}
CCLK  CLK   VSS  {cclock}
RCLK  CLK   VSS  {rclock}
ROP   OUTP  VSS  1meg
RON   OUTN  VSS  1meg
RIP   INP   VSS  1meg
RIN   INN   VSS  1meg
.ends comparator
