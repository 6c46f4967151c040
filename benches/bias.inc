* Bias reference design current, read by bias_start and by the mod figures script
.csparam bias_design_ua = 2.42

* Copy of the reference resistor's three strips, for the benches' bias current meter
* Extraction renumbers the bias devices, so a probe of mn2 would find nothing, but it keeps the nres
* label. Driven at the voltage of nres, the copy carries the bias current. Its meter belongs at the
* grounded end, where the copy's body capacitance carries no current.
.subckt rref_copy top bottom
xr1 top a 0 sky130_fd_pr__res_high_po w=1 l=25.31
xr2 b a 0 sky130_fd_pr__res_high_po w=1 l=25.31
xr3 b bottom 0 sky130_fd_pr__res_high_po w=1 l=25.31
.ends rref_copy
