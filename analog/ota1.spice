* First OTA: two-stage Miller, fully differential, low-noise PMOS input, CMFB on the tail
.subckt ota1 vdd vss en vcm inp inn outp outn cms cmi ibias

* enable
xmenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias input, 5 uA a unit
xmbias ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmfeed nbias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmnbias nbias nbias nbias_s vss sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ quarter of a load
xrnbias nbias_s vss vss sky130_fd_pr__res_high_po w=1 l=91 $ 30k, four times the load's

* The output sources get their own fast line, so that they come up with the tail and ahead of
* the slow load bias. Left late, they let the CMFB wind up while the outputs sit low, and the
* recovery overshoots far enough to cut off the input pair in reset or in unity feedback.
xmfeed2 nfast ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ half a unit, 2.5 uA
xmnfast nfast nfast vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmofeed pout nfast vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmout pout pout vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ a ninth of an output source

* tail, a fixed quarter and three quarters set by the CMFB
xmtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 10 uA
xmtailcm tail tail_ctrl vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ 30 uA, short for a fast CM loop

* input pair, own n-well on the tail
xm1p o1p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=250 l=1 nf=10 ad=36.25 as=43.5 pd=252.9 ps=303.48 $ 250 um2 for offset and flicker noise
xm1n o1n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=250 l=1 nf=10 ad=36.25 as=43.5 pd=252.9 ps=303.48 $ 250 um2 for offset and flicker noise

* first-stage loads, 20 uA each
xm3p o1p nbias degen_p vss sky130_fd_pr__nfet_01v8 w=20 l=8 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ long, so their flicker noise is low
xm3n o1n nbias degen_n vss sky130_fd_pr__nfet_01v8 w=20 l=8 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ long, so their flicker noise is low
xr3p degen_p vss vss sky130_fd_pr__res_high_po w=1 l=21.9 $ 7.5k, halves the load noise, 0.15 V drop
xr3n degen_n vss vss sky130_fd_pr__res_high_po w=1 l=21.9 $ 7.5k, halves the load noise, 0.15 V drop

* second stage, 45 uA a side
xm6p outp o1p foot_p vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ Vdsat about 0.1 V
xm6n outn o1n foot_n vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ Vdsat about 0.1 V
xm7p outp pout vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8
xm7n outn pout vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8

* In power-down the second-stage gates are parked at vcm and the NMOS sources are opened, so
* the outputs draw nothing from the summing nodes. At wake the output stage starts close to
* its operating point and pulls the outputs down, which keeps the input pair in range.
xm8p foot_p en vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 25 ohm, 1 mV drop
xm8n foot_n en vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 25 ohm, 1 mV drop
xmoff_o1p o1p enb vcm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmoff_o1n o1n enb vcm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Miller compensation
xrzp o1p zero_p vss sky130_fd_pr__res_high_po w=1 l=5 $ 2k, above 1/gm6 at every corner
xrzn o1n zero_n vss sky130_fd_pr__res_high_po w=1 l=5 $ 2k, above 1/gm6 at every corner
xccp zero_p outp sky130_fd_pr__cap_mim_m3_1 w=28.1 l=28.1 $ 1.6 pF
xccn zero_n outn sky130_fd_pr__cap_mim_m3_1 w=28.1 l=28.1 $ 1.6 pF

* output common-mode sense
xrcp outp cms vss sky130_fd_pr__res_high_po w=1 l=614 $ 200k, light beside the 80k next stage
xrcn outn cms vss sky130_fd_pr__res_high_po w=1 l=614 $ 200k, light beside the 80k next stage
xcsp outp cms sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ 300 fF, keeps the sense flat past the CM crossover
xcsn outn cms sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ 300 fF, keeps the sense flat past the CM crossover

* CMFB amplifier
xmctail cm_tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 10 uA
xmc1 cm_dump cmi cm_tail cm_tail sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ wide, for CM accuracy
xmc2 cm_mirror vcm cm_tail cm_tail sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ wide, for CM accuracy
xmc3 cm_dump cm_dump vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc4 cm_mirror cm_mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc5 tail_ctrl cm_mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc6 tail_ctrl tail_ctrl vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ a sixth of the CMFB tail part

* power-down clamps
xmoff_bias ibias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff_ctrl tail_ctrl en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff_pout pout en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff_nfast nfast enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff_nbias nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff_dump cm_dump enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoff_mirror cm_mirror enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ota1
