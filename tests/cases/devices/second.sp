input unit by finite differences and an AC gate current
* ============================================================================
* second.sp - second method for the input role's gm, gds and gate capacitance
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.param vcm=0.7 step=1m

* ---- the input role's bias, gate and drain stepped apart -------------------
VGL   gl  0  {vcm-step}
VGH   gh  0  {vcm+step}
VG    g   0  dc {vcm} ac 1
VD    d   0  0.75
VDL   dl  0  {0.75-step}
VDH   dh  0  {0.75+step}
XGL   d   gl 0 0 sg13_lv_nmos w=2u l=1.3u
XGH   d   gh 0 0 sg13_lv_nmos w=2u l=1.3u
XDL   dl  g  0 0 sg13_lv_nmos w=2u l=1.3u
XDH   dh  g  0 0 sg13_lv_nmos w=2u l=1.3u
XAC   d   g  0 0 sg13_lv_nmos w=2u l=1.3u

.control
op
let gm_difference = (@n.xgh.nsg13_lv_nmos[ids] - @n.xgl.nsg13_lv_nmos[ids]) / (2 * 1m)
let gds_difference = (@n.xdh.nsg13_lv_nmos[ids] - @n.xdl.nsg13_lv_nmos[ids]) / (2 * 1m)
print gm_difference gds_difference

* The gate source drives XDL, XDH and XAC, three equal gates, so a third of
* its current is one device's.
ac lin 1 100meg 100meg
let gate_ac = abs(imag(i(vg))) / (2 * pi * 100e6) / 3
print gate_ac
.endc
.end
