* ============================================================================
* standin.spice - comparator stand-in with XP and XN nodes
* ============================================================================
* While CLK is high, OUTP rises where INP is above INN and OUTN where it is
* below. XP and XN only hold the charge put on them, through 10 fF each, and
* do not reach the outputs.

.subckt comparator INP INN CLK OUTP OUTN VDD VSS
BOP  OPI  VSS  v = v(CLK) * u(v(INP) - v(INN))
BON  ONI  VSS  v = v(CLK) * u(v(INN) - v(INP))
ROP  OPI  OUTP 20k
RON  ONI  OUTN 20k
COP  OUTP VSS  10f
CON  OUTN VSS  10f
CXP  XP   VSS  10f
CXN  XN   VSS  10f
RXP  XP   VSS  1e12
RXN  XN   VSS  1e12
.ends comparator
