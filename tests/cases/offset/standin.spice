* ============================================================================
* standin.spice - comparator stand-in with a set input offset
* ============================================================================
* While CLK is high, OUTP rises where INP - INN is above soffset and OUTN
* where it is below. spolarity = -1 swaps the outputs and sgain = 0 leaves
* both low. Both outputs are low while CLK is low, as in the real cell.

.subckt comparator INP INN CLK OUTP OUTN VDD VSS
BOP  OPI  VSS  v = sgain * v(CLK) * u(spolarity * (v(INP) - v(INN) - soffset))
BON  ONI  VSS  v = sgain * v(CLK) * u(spolarity * (soffset - v(INP) + v(INN)))
ROP  OPI  OUTP 5k
RON  ONI  OUTN 5k
COP  OUTP VSS  10f
CON  OUTN VSS  10f
.ends comparator
