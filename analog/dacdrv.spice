* DAC switch phase driver
.subckt dacdrv vdd vss en clk q qb dp dpb dn dnb dz dzb

* Regular PMOS sit at l=0.18 rather than 0.15, because at 0.15 their off leakage reaches
* 37 nA/um at ff, 85 C and would dominate the power-down current.

* enable
xmenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dp side, from q
* Both edges of each pulse start at the clk input of the gate NOR and pass the same stages,
* so the pulse keeps the clk low time. The twin is a NOR of the same form with an input tied
* low. Its stacked pull-up cancels that of the gate NOR in the pulse width at every corner, so
* it must stay a NOR. The twin's pull-ups are 6 um against the gate NOR's 4.8 um, because in
* the drawn cell twinp carries about 39 fF of wire and gatep 15 fF, and at equal sizes the
* pulse came out 0.12 ns long at ss.
xmdpp1 datap q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdpp2 datap en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdpn1 datap q datastackp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdpn2 datastackp en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgpp1 gatestackp datap vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.18 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmgpp2 gatep clk gatestackp vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.18 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmgpn1 gatep clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgpn2 gatep datap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtpp1 twinstackp vss vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmtpp2 twinp gatep twinstackp vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmtpn1 twinp gatep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtpn2 twinp vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS switch gate, about 0.6 pF on the two loop networks
xmbpp1 prep twinp vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.18 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmbpn1 prep twinp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbpp2 dpb prep vdd vdd sky130_fd_pr__pfet_01v8 w=57.6 l=0.18 nf=6 ad=8.352 as=11.136 pd=59.34 ps=79.12 $ fast edges, the PMOS switch threshold moves by 0.4 V over the corners
xmbpn2 dpb prep vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16
* NMOS switch gate, two stages longer so it lines up with the slower PMOS gate
xmapp1 earlyp twinp vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmapn1 earlyp twinp vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmapp2 latep earlyp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmapn2 latep earlyp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmapp3 dp latep vdd vdd sky130_fd_pr__pfet_01v8 w=15.6 l=0.18 nf=2 ad=2.262 as=4.524 pd=16.18 ps=32.36
xmapn3 dp latep vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ strong pull-down centres the width over the corners

* dn side, from qb, a copy of the dp side
xmdnp1 datan qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdnp2 datan en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdnn1 datan qb datastackn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdnn2 datastackn en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgnp1 gatestackn datan vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.18 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmgnp2 gaten clk gatestackn vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.18 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmgnn1 gaten clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgnn2 gaten datan vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtnp1 twinstackn vss vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmtnp2 twinn gaten twinstackn vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmtnn1 twinn gaten vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtnn2 twinn vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbnp1 pren twinn vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.18 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmbnn1 pren twinn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmbnp2 dnb pren vdd vdd sky130_fd_pr__pfet_01v8 w=57.6 l=0.18 nf=6 ad=8.352 as=11.136 pd=59.34 ps=79.12
xmbnn2 dnb pren vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16
xmanp1 earlyn twinn vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmann1 earlyn twinn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmanp2 laten earlyn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmann2 laten earlyn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmanp3 dn laten vdd vdd sky130_fd_pr__pfet_01v8 w=15.6 l=0.18 nf=2 ad=2.262 as=4.524 pd=16.18 ps=32.36
xmann3 dn laten vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58

* vcm phase
* At the start of the pulse dz falls and dzb rises straight from clk, ahead of any reference switch.
* At the end both return from the twin outputs, so the vcm switches close as the reference switches
* open. A gap there would leave the DAC node floating at the reference, and the gate edge of the
* reference switch would kick it further out.
* An NMOS vcm switch turns on early in the dz rise for a node at vrefn but late for one at vrefp,
* and the PMOS the other way round, so dzb gets its own gate rather than following dz.

* dz gate
xmzp1 hold twinp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmzp6 hold twinn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmzp2 holdstack clk vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.18 ad=2.088 as=2.088 pd=14.98 ps=14.98
xmzp3 hold enb holdstack vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.18 ad=2.088 as=2.088 pd=14.98 ps=14.98
xmzn1 hold twinp holdtop vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmzn6 holdtop twinn holdmid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmzn2 holdmid clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmzn3 holdmid enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmzp4 dz hold vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.18 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 $ fast rise, the return from vrefn lines up with the switch threshold
xmzn4 dz hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dzb gate
xmbzp1 dzb twinp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbzp2 dzb twinn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbzp3 dzbstack clk vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.18 ad=2.784 as=2.784 pd=19.78 ps=19.78
xmbzp4 dzb enb dzbstack vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.18 ad=2.784 as=2.784 pd=19.78 ps=19.78
xmbzn1 dzb twinp dzbtop vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three high on the PMOS vcm switch gates, one stage ahead of dz
xmbzn2 dzbtop twinn dzbmid vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmbzn3 dzbmid clk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmbzn4 dzbmid enb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends dacdrv
