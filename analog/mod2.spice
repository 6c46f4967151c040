* Modulator top
.subckt mod2 vdd vss vinp vinn vrefp vrefn vcm clk en q ready
xbias vdd vss en ib1 ib2 ibc bias
xclkbuf vdd vss en clk ck clkbuf
xwake vdd vss en ck rst rstb ready wake
xi1 vdd vss en vinp vinn x1p x1n vrefp vrefn vcm dp dpb dn dnb dz dzb rst rstb ib1 integ1
xi2 vdd vss en x1p x1n x2p x2n vrefp vrefn vcm dp dpb dn dnb dz dzb rst rstb ib2 integ2
xcomp vdd vss en ck x2p x2n q qb ibc comp
xdacdrv vdd vss en ck q qb dp dpb dn dnb dz dzb dacdrv

* supply decoupling in the free corners of the layout
xcdec1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=60 l=230
xcdec2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=79 l=73

* wire estimates, block to block
cw_x1p x1p vss 30f $ wire estimate
cw_x1n x1n vss 30f $ wire estimate
cw_x2p x2p vss 30f $ wire estimate
cw_x2n x2n vss 30f $ wire estimate
cw_ck ck vss 40f $ wire estimate, clock to three blocks
cw_q q vss 20f $ wire estimate
cw_qb qb vss 20f $ wire estimate
cw_dp dp vss 60f $ wire estimate, DAC phase to both rnets
cw_dpb dpb vss 60f $ wire estimate
cw_dn dn vss 60f $ wire estimate
cw_dnb dnb vss 60f $ wire estimate
cw_dz dz vss 60f $ wire estimate
cw_dzb dzb vss 60f $ wire estimate
cw_rst rst vss 40f $ wire estimate
cw_rstb rstb vss 40f $ wire estimate
cw_ib1 ib1 vss 30f $ wire estimate, bias line
cw_ib2 ib2 vss 30f $ wire estimate, bias line
cw_ibc ibc vss 30f $ wire estimate, bias line
.ends mod2
