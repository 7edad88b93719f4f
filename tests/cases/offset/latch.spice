* ============================================================================
* latch.spice - regenerative comparator stand-in with a set input offset
* ============================================================================
* While CLK is high, SPLIT is charged by the input difference less soffset and
* grows with a 60 ps time constant, so the decision time rises with the log of
* the distance from the trip point, as in the real cell. CLK low resets SPLIT.

.subckt comparator INP INN CLK OUTP OUTN VDD VSS
CSPLIT  SPLIT  VSS    10f
BDRIVE  VSS    SPLIT  i = v(CLK) / v(VDD) * (3u * (v(INP) - v(INN) - soffset) + v(SPLIT) / 6k)
BRESET  SPLIT  VSS    i = (1 - v(CLK) / v(VDD)) * v(SPLIT) / 1k
BOP     OUTP   VSS    v = v(VDD) * min(max(v(SPLIT), 0), 1)
BON     OUTN   VSS    v = v(VDD) * min(max(-v(SPLIT), 0), 1)
.ends comparator
