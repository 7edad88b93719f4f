* ============================================================================
* spacing.lib - loose spacing, comments and other parameters
* ============================================================================

* sg13g2_lv_nmos_delvto_mm = 9
.param mm_ok = 1
.param sg13g2_lv_nmos_delvto_mm=0.001
.param   sg13g2_lv_nmos_factuo_mm   =   0.002
.PARAM SG13G2_LV_NMOS_DW_MM = 3e-9
.param	sg13g2_lv_nmos_dl_mm	=	1.5E-9
.param sg13g2_lv_nmos_delvto_mm_wide = 7

.param sg13g2_lv_pmos_delvto_mm = .004
.param sg13g2_lv_pmos_factuo_mm = +5e-3
.param sg13g2_lv_pmos_dw_mm = 6e-9
.param sg13g2_lv_pmos_dl_mm = 7e-9
