# ============================================================================
# unequal_pair.tcl - netlist writer case, pair widths differ
# ============================================================================

device  M1    nmos  DP     INP   VSS     VSS   1.50  1.50  2
device  M2    nmos  DN     INN   VSS     VSS   1.50  1.50  2
device  M5    nmos  XP     CLK   DP      VSS   1.50  0.13  2
device  M6    nmos  XN     CLK   DN      VSS   1.50  0.13  2
device  M7    pmos  XP     CLK   VDD     VDD   0.80  0.13  1
device  M8    pmos  XN     CLK   VDD     VDD   0.80  0.13  1
device  M17   pmos  TP     XP    VDD     VDD   2.50  0.25  2
device  M18   pmos  TN     XN    VDD     VDD   2.50  0.25  2
device  M9    pmos  OUTP   OUTN  TP      VDD   1.25  0.15  1
device  M10   pmos  OUTN   OUTP  TN      VDD   1.30  0.15  1
device  M11   nmos  OUTP   OUTN  VSS     VSS   0.75  0.20  1
device  M12   nmos  OUTN   OUTP  VSS     VSS   0.75  0.20  1
device  M13   nmos  OUTP   XP    VSS     VSS   0.60  0.18  1
device  M14   nmos  OUTN   XN    VSS     VSS   0.60  0.18  1
dummy   MDI   nmos  VSS   1.50  1.50  2
dummy   MDP   pmos  VDD   2.50  0.25  1
