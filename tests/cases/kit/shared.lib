* ============================================================================
* shared.lib - a coefficient after another .param assignment
* ============================================================================

.param sg13g2_lv_nmos_delvto_mm = 0.001
.param sg13g2_lv_nmos_factuo_mm = 0.002
.param sg13g2_lv_nmos_dw_mm     = 3e-9
.param mm_ok = 1 sg13g2_lv_nmos_dl_mm = 1e-9
.param sg13g2_lv_pmos_delvto_mm = 0.004
.param sg13g2_lv_pmos_factuo_mm = 0.005
.param sg13g2_lv_pmos_dw_mm     = 6e-9
.param sg13g2_lv_pmos_dl_mm     = 7e-9
