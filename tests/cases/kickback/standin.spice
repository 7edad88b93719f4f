* ============================================================================
* standin.spice - comparator stand-in that pulls set currents from its inputs
* ============================================================================
* kickp and kickn flow out of INP and INN while CLK is high, so each input
* drops by that current times rsource.

.subckt comparator INP INN CLK OUTP OUTN VDD VSS
GKP   INP   VSS  CLK VSS {kickp/1.2}
GKN   INN   VSS  CLK VSS {kickn/1.2}
ROP   OUTP  VSS  1meg
RON   OUTN  VSS  1meg
.ends comparator
