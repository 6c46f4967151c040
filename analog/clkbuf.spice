* Clock input buffer, gated by en at its first gate
.subckt clkbuf vdd vss en clkin clk

* Regular PMOS sit at l=0.18 rather than 0.15, because at 0.15 their off leakage reaches
* 37 nA/um at ff, 85 C and would dominate the power-down current.

* gate with en
xmgp1 gated clkin vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmgp2 gated en vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmgn1 gated clkin gstack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmgn2 gstack en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* twin of the gate, input tied on
* A NAND with one input held high pairs with the first gate, so the stacked pull-downs of the
* two stages cancel in the duty cycle at every corner. It must not be replaced by an inverter.
xmtp1 buffered gated vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmtp2 buffered vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmtn1 buffered gated tstack vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmtn2 tstack vdd vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* output pair
xmip3 drive buffered vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.18 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmin3 drive buffered vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmip4 clk drive vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.18 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36
xmin4 clk drive vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends clkbuf
