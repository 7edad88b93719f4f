* ============================================================================
* garbled.spice - comparator stand-in with a broken card
* ============================================================================

.subckt comparator INP INN CLK OUTP OUTN VDD VSS
VOP OUTP VSS pwl(0 0 1n
.ends comparator
