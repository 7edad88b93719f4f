# ============================================================================
# held_out_offset.tcl - the held-out design of DR40
# ============================================================================
# The sizer's design for a held-out specification with a tighter offset row:
# M1 and M2 at 2.73 um by 2.00 um in two units a side, M5, M6 and MDI at
# 2.73 um, and every other size as in comparator/sizes.tcl of commit 5e47f60.
# On its extracted netlist the noise testbench stopped with 'Timestep too
# small' at five of nine points (doc/design_review.rst, DR40). Widths and
# lengths are in um and hold for one unit.

# ---- input pair and clocked devices -----------------------------------------
#       name  type  drain  gate  source  bulk  w     l     units
device  M1    nmos  DP     INP   VSS     VSS   2.73  2.00  2
device  M2    nmos  DN     INN   VSS     VSS   2.73  2.00  2
device  M5    nmos  XP     CLK   DP      VSS   2.73  0.13  2
device  M6    nmos  XN     CLK   DN      VSS   2.73  0.13  2

# ---- first-stage precharge --------------------------------------------------
#       name  type  drain  gate  source  bulk  w     l     units
device  M7    pmos  XP     CLK   VDD     VDD   0.55  0.13  1
device  M8    pmos  XN     CLK   VDD     VDD   0.55  0.13  1

# ---- second stage -----------------------------------------------------------
#       name  type  drain  gate  source  bulk  w     l     units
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
dummy   MDI   nmos  VSS   2.73  0.13  4
dummy   MDN   nmos  VSS   1.50  0.20  2
dummy   MDP   pmos  VDD   0.55  0.13  2
