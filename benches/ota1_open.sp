* hursd2 OTA1 open-loop gain and unity-gain frequency, fixed load
* Load on each output: the 80 kohm input resistor of the next stage into its virtual ground at vcm,
* and 8.5 pF, the size of C1, to vcm.

.include ota_open.inc
xota vdd 0 en vcm inp inn outp outn cm cm ibias ota1

* next-stage load
xr2p outp vcm 0 sky130_fd_pr__res_high_po w=1 l=245.15
xr2n outn vcm 0 sky130_fd_pr__res_high_po w=1 l=245.15
xc2p outp vcm sky130_fd_pr__cap_mim_m3_1 w=30 l=35.1
xc2p1 outp vcm sky130_fd_pr__cap_mim_m3_1 w=30 l=35.1
xc2p2 outp vcm sky130_fd_pr__cap_mim_m3_1 w=30 l=35.1
xc2p3 outp vcm sky130_fd_pr__cap_mim_m3_1 w=30 l=35.1
xc2n outn vcm sky130_fd_pr__cap_mim_m3_1 w=30 l=35.1
xc2n1 outn vcm sky130_fd_pr__cap_mim_m3_1 w=30 l=35.1
xc2n2 outn vcm sky130_fd_pr__cap_mim_m3_1 w=30 l=35.1
xc2n3 outn vcm sky130_fd_pr__cap_mim_m3_1 w=30 l=35.1
.end
