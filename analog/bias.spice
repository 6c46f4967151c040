* Constant-gm bias, a beta multiplier with a latched start-up, gated by en
.subckt bias vdd vss en ibias_ota1 ibias_ota2 ibias_comp

* enable inverter
xmenbp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmenbn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* core, about 2.5 uA a branch
xmp1 bn bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for headroom at ss
xmp2 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for headroom at ss
xmn1 bn bn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 bp bn nres vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ K = 4
* Reference resistor, 25.3k in three strips in series, which sets 5 uA at the outputs. Each strip
* carries its own two heads, so the strips are 1.19 um short of a third of 78.3 um each to keep
* the total of a single 78.3 um strip.
xrref1 nres rref_a vss sky130_fd_pr__res_high_po w=1 l=25.31
xrref2 rref_b rref_a vss sky130_fd_pr__res_high_po w=1 l=25.31
xrref3 rref_b vss vss sky130_fd_pr__res_high_po w=1 l=25.31

* outputs, 5 uA each
xmo1 ibias_ota1 bn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ twice mn1
xmo2 ibias_ota2 bn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ twice mn1
xmoc ibias_comp bn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ twice mn1

* power-down clamps
xmclp bp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcln bn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up pull-down on bp
* The kick pulls bp down through long devices instead of joining bp to bn, so the core loop keeps
* its gain while the kick is on and the latch clears as soon as bn carries current.
xmsu bp arm su vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, limits the kick
xmsuen su en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up latch
xmsense arm bn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ twice mn1, well above the keeper
xmkeep arm armb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xmarmbp armb arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmarmbn armb arm vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmrearm arm en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-up state of the latch
* The two gate capacitors pull arm up with vdd and hold armb at vss, so the latch wakes armed
* under a slow supply ramp with en already high.
xcarm vdd arm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcarmb vss armb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bias
