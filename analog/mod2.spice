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
xcdec3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=91 l=159

* top-level wiring, block to block
* Each value is the net's capacitance in the extraction of the drawn mod2 (signoff extract signoff/top.toml
* mod2, commit 4c72a2b; the DAC phases, x2n, rstb and ibc from e7e0adb, after the phases were regrouped and a
* third decoupling MIM drawn) less what the leaf cells' own extractions hold on the same ports, because every bench
* of hursd2.toml extracts the leaf cells itself. Coupling is lumped to vss. LVS reads a copy without them.
cw_x1p x1p vss 59.2f
cw_x1n x1n vss 61.0f
cw_x2p x2p vss 37.6f
cw_x2n x2n vss 36.1f
cw_ck ck vss 43.1f
cw_q q vss 24.3f
cw_qb qb vss 12.7f
cw_dp dp vss 54.5f
cw_dpb dpb vss 60.3f
cw_dn dn vss 59.6f
cw_dnb dnb vss 48.1f
cw_dz dz vss 56.2f
cw_dzb dzb vss 55.5f
cw_rst rst vss 75.1f
cw_rstb rstb vss 82.8f
cw_ib1 ib1 vss 30.7f
cw_ib2 ib2 vss 31.3f
cw_ibc ibc vss 56.8f
.ends mod2
