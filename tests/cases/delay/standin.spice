* ============================================================================
* standin.spice - comparator stand-in with set output delays
* ============================================================================
* OUTP crosses 0.6 V at dplus after the cycle-2 clock edge and OUTN at dminus
* after the cycle-3 edge. Both return low with the clock, as the real cell does.

.subckt comparator INP INN CLK OUTP OUTN VDD VSS
.param edge2=4.525n edge3=6.525n slope=10p
VOP OUTP VSS pwl(0 0 {edge2+dplus-slope} 0 {edge2+dplus+slope} 1.2 {edge2+dplus+slope+1p} 1.2 {edge2+1.2n} 0)
VON OUTN VSS pwl(0 0 {edge3+dminus-slope} 0 {edge3+dminus+slope} 1.2 {edge3+dminus+slope+1p} 1.2 {edge3+1.2n} 0)
.ends comparator
