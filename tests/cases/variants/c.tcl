# ============================================================================
# c.tcl - first cut at a third of the input current
# ============================================================================
# Variant C of the sizer models' study (doc/sizing.rst section 8). M1 and
# M2 at 1.2 um by 2.2 um and M5 and M6 at 1.2 um wide, the first cut's input
# area at about a third of its current.
# The dummies follow what comparator/layout.tcl asks of the rows.

# ---- input pair and clocked devices -----------------------------------------
#       name  type  drain  gate  source  bulk  w     l     units
device  M1    nmos  DP     INP   VSS     VSS   1.20  2.20  2
device  M2    nmos  DN     INN   VSS     VSS   1.20  2.20  2
device  M5    nmos  XP     CLK   DP      VSS   1.20  0.13  2
device  M6    nmos  XN     CLK   DN      VSS   1.20  0.13  2

# ---- first-stage precharge --------------------------------------------------
device  M7    pmos  XP     CLK   VDD     VDD   0.60  0.13  1
device  M8    pmos  XN     CLK   VDD     VDD   0.60  0.13  1

# ---- second stage -----------------------------------------------------------
device  M17   pmos  TP     XP    VDD     VDD   2.00  0.25  2
device  M18   pmos  TN     XN    VDD     VDD   2.00  0.25  2
device  M9    pmos  OUTP   OUTN  TP      VDD   1.00  0.15  2
device  M10   pmos  OUTN   OUTP  TN      VDD   1.00  0.15  2
device  M11   nmos  OUTP   OUTN  VSS     VSS   1.50  0.20  1
device  M12   nmos  OUTN   OUTP  VSS     VSS   1.50  0.20  1
device  M13   nmos  OUTP   XP    VSS     VSS   1.50  0.20  1
device  M14   nmos  OUTN   XN    VSS     VSS   1.50  0.20  1

# ---- dummies, every terminal on the rail ------------------------------------
#       name  type  rail  w     l     units
dummy   MDI   nmos  VSS   1.20  0.13  4
dummy   MDN   nmos  VSS   1.50  0.20  2
dummy   MDP   pmos  VDD   0.60  0.13  2
