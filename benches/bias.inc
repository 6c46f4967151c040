* Bias reference design current, read by bias_start and by the mod figures script
.csparam bias_design_ua = 2.42
