* Second OTA: the first OTA's topology at half the first-stage current and a smaller pair
.subckt ota2 vdd vss en vcm inp inn outp outn cms cmi ibias

* enable
xmenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias input, 5 uA a unit
xmbias ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmfeed nbias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmnbias nbias nbias nbias_s vss sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half a load
xrnbias nbias_s vss vss sky130_fd_pr__res_high_po w=1 l=91 $ 30k, twice the load's

* The output sources get their own fast line, so that they come up with the tail and ahead of
* the slow load bias. Left late, they let the CMFB wind up while the outputs sit low, and the
* recovery overshoots far enough to cut off the input pair in reset or in unity feedback.
xmfeed2 nfast ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ half a unit, 2.5 uA
xmnfast nfast nfast vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmofeed pout nfast vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmout pout pout vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ 5 uA, against 22.5 uA in an output source

* tail, a fixed quarter and three quarters set by the CMFB
xmtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 5 uA
xmtailcm tail tail_ctrl vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=12 ad=4.35 as=5.075 pd=33.48 ps=39.06 $ 15 uA, short for a fast CM loop

* input pair, own n-well on the tail
xm1p o1p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74 $ noise and offset divided by the first integrator
xm1n o1n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74 $ noise and offset divided by the first integrator

* first-stage loads, 10 uA each
xm3p o1p nbias degen_p vss sky130_fd_pr__nfet_01v8 w=6 l=4 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xm3n o1n nbias degen_n vss sky130_fd_pr__nfet_01v8 w=6 l=4 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xr3p degen_p vss vss sky130_fd_pr__res_high_po w=1 l=44.9 $ 15k, 0.15 V drop
xr3n degen_n vss vss sky130_fd_pr__res_high_po w=1 l=44.9 $ 15k, 0.15 V drop

* second stage, 22.5 uA a side
xm6p outp o1p foot_p vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ Vdsat about 0.1 V
xm6n outn o1n foot_n vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ Vdsat about 0.1 V
xm7p outp pout vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=0.5 nf=18 ad=6.525 as=7.25 pd=50.22 ps=55.8
xm7n outn pout vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=0.5 nf=18 ad=6.525 as=7.25 pd=50.22 ps=55.8

* In power-down the second-stage gates are parked at vcm and the NMOS sources are opened, so
* the outputs draw nothing from the summing nodes and the wake starts near the operating point.
xm8p foot_p en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 50 ohm, 1 mV drop
xm8n foot_n en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 50 ohm, 1 mV drop
xmoff_o1p o1p enb vcm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmoff_o1n o1n enb vcm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Miller compensation
xrzp o1p zero_p vss sky130_fd_pr__res_high_po w=1 l=9.6 $ 3.5k, above 1/gm6 at every corner
xrzn o1n zero_n vss sky130_fd_pr__res_high_po w=1 l=9.6 $ 3.5k, above 1/gm6 at every corner
xccp zero_p outp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF
xccn zero_n outn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF

* output common-mode sense
xrcp outp cms vss sky130_fd_pr__res_high_po w=1 l=614 $ 200k
xrcn outn cms vss sky130_fd_pr__res_high_po w=1 l=614 $ 200k
xcsp outp cms sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ 300 fF, keeps the sense flat past the CM crossover
xcsn outn cms sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ 300 fF, keeps the sense flat past the CM crossover

* CMFB amplifier
xmctail cm_tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 10 uA
xmc1 cm_dump cmi cm_tail cm_tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmc2 cm_mirror vcm cm_tail cm_tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmc3 cm_dump cm_dump vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc4 cm_mirror cm_mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc5 tail_ctrl cm_mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc6 tail_ctrl tail_ctrl vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ a third of the CMFB tail part

* power-down clamps
xmoff_bias ibias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff_ctrl tail_ctrl en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff_pout pout en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff_nfast nfast enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff_nbias nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff_dump cm_dump enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff_mirror cm_mirror enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends ota2
