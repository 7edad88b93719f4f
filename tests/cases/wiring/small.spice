* small.spice - extracted-style comparator for the wiring reader
.subckt comparator INP INN CLK OUTP OUTN VDD VSS
X0 VSS__t0 INP__t0 net_1 VSS sg13_lv_nmos w=2u l=1.3u
X1 net_1 CLK__t0 xp__a_1t0 VSS sg13_lv_nmos w=2u l=0.13u
X2 VSS__t1 INN__t0 net_2 VSS sg13_lv_nmos w=2u l=1.3u
X3 net_2 CLK__t1 xn__a_2t0 VSS sg13_lv_nmos w=2u l=0.13u
X4 tp xp VDD VDD sg13_lv_pmos w=2u l=0.25u
X5 tn xn VDD VDD sg13_lv_pmos w=2u l=0.25u
X6 OUTP OUTN tp VDD sg13_lv_pmos w=1u l=0.15u
X7 OUTN OUTP tn VDD sg13_lv_pmos w=1u l=0.15u
Rw0 xp xp__a_1t0 12.5
Rw1 xn xn__a_2t0 12.5
Cw0 xp__a_1t0 VSS 2.5e-15
Cw1 xp CLK__t0 1.0e-15
Cw2 xp__a_1t0 xp 0.4e-15
Cw3 xp xn 0.2f
Cw4 xp tp 0.1e-15
Cw5 xn__a_2t0 VSS 2.25e-15
Cw6 xn CLK__t1 1.0e-15
Cw7 net_1 VSS 1e-17
Cw8 net_2 VSS 2e-17
Cw9 net_1 xp__a_1t0 3e-17
Cw10 tp VDD 0.5e-15
Cw11 tn VDD
+ 0.6e-15
Cw12 OUTP OUTN 1.5e-15
Cw13 OUTP VSS 0.7e-15
Cw14 OUTN VSS 0.8e-15
Cw15 OUTP__t1 tp 0.25e-15
.ends comparator
