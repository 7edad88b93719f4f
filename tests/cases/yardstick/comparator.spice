* ============================================================================
* comparator.spice - frozen comparator netlist of the yardstick
* ============================================================================
* Copied from comparator/comparator.spice at commit 16edb6a. It is never
* regenerated, so the yardstick keeps the same work when the sizes change.

.subckt comparator INP INN CLK OUTP OUTN VDD VSS

* ---- input pair, common-centroid units -------------------------------------
XM1a    DPa   INP   VSS   VSS   sg13_lv_nmos  w=2u     l=1.3u
XM1b    DPb   INP   VSS   VSS   sg13_lv_nmos  w=2u     l=1.3u
XM2a    DNa   INN   VSS   VSS   sg13_lv_nmos  w=2u     l=1.3u
XM2b    DNb   INN   VSS   VSS   sg13_lv_nmos  w=2u     l=1.3u

* ---- clocked devices at the input drains -----------------------------------
XM5a    XP    CLK   DPa   VSS   sg13_lv_nmos  w=2u     l=0.13u
XM5b    XP    CLK   DPb   VSS   sg13_lv_nmos  w=2u     l=0.13u
XM6a    XN    CLK   DNa   VSS   sg13_lv_nmos  w=2u     l=0.13u
XM6b    XN    CLK   DNb   VSS   sg13_lv_nmos  w=2u     l=0.13u

* ---- first-stage precharge -------------------------------------------------
XM7     XP    CLK   VDD   VDD   sg13_lv_pmos  w=0.6u   l=0.13u
XM8     XN    CLK   VDD   VDD   sg13_lv_pmos  w=0.6u   l=0.13u

* ---- second-stage tail pair ------------------------------------------------
XM17a   TP    XP    VDD   VDD   sg13_lv_pmos  w=2u     l=0.25u
XM17b   TP    XP    VDD   VDD   sg13_lv_pmos  w=2u     l=0.25u
XM18a   TN    XN    VDD   VDD   sg13_lv_pmos  w=2u     l=0.25u
XM18b   TN    XN    VDD   VDD   sg13_lv_pmos  w=2u     l=0.25u

* ---- latch -----------------------------------------------------------------
XM9a    OUTP  OUTN  TP    VDD   sg13_lv_pmos  w=1u     l=0.15u
XM9b    OUTP  OUTN  TP    VDD   sg13_lv_pmos  w=1u     l=0.15u
XM10a   OUTN  OUTP  TN    VDD   sg13_lv_pmos  w=1u     l=0.15u
XM10b   OUTN  OUTP  TN    VDD   sg13_lv_pmos  w=1u     l=0.15u
XM11    OUTP  OUTN  VSS   VSS   sg13_lv_nmos  w=1.5u   l=0.2u
XM12    OUTN  OUTP  VSS   VSS   sg13_lv_nmos  w=1.5u   l=0.2u

* ---- output reset ----------------------------------------------------------
XM13    OUTP  XP    VSS   VSS   sg13_lv_nmos  w=1.5u   l=0.2u
XM14    OUTN  XN    VSS   VSS   sg13_lv_nmos  w=1.5u   l=0.2u

* ---- dummies at the row ends -----------------------------------------------
XMDIa   VSS   VSS   VSS   VSS   sg13_lv_nmos  w=2u     l=0.13u
XMDIb   VSS   VSS   VSS   VSS   sg13_lv_nmos  w=2u     l=0.13u
XMDIc   VSS   VSS   VSS   VSS   sg13_lv_nmos  w=2u     l=0.13u
XMDId   VSS   VSS   VSS   VSS   sg13_lv_nmos  w=2u     l=0.13u
XMDNa   VSS   VSS   VSS   VSS   sg13_lv_nmos  w=1.5u   l=0.2u
XMDNb   VSS   VSS   VSS   VSS   sg13_lv_nmos  w=1.5u   l=0.2u
XMDPa   VDD   VDD   VDD   VDD   sg13_lv_pmos  w=0.6u   l=0.13u
XMDPb   VDD   VDD   VDD   VDD   sg13_lv_pmos  w=0.6u   l=0.13u

.ends comparator
