* HV MOS mismatch parameters: the NMOS value is garbled and the PMOS value
* is missing
.param sg13g2_hv_nmos_delvto_mm  = 0.0o7
.param sg13g2_hv_nmos_factuo_mm  = 0.005
.param sg13g2_hv_pmos_factuo_mm  = 0.004
