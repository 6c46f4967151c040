* First integrator network: Rin, C1, DAC1 (Ru/2) with its switches, C1 reset
.subckt rnet1 vdd vss vinp vinn sp sn outp outn vrefp vrefn vcm dp dpb dn dnb dz dzb rst rstb

* input resistors, one unit Ru = 80k each
xrinp vinp sp vss sky130_fd_pr__res_high_po w=1 l=245.15
xrinn vinn sn vss sky130_fd_pr__res_high_po w=1 l=245.15

* C1 = 8.5 pF a side, four MIM units, top plate on the summing node
xc1p0 sp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=35.1
xc1p1 sp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=35.1
xc1p2 sp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=35.1
xc1p3 sp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=35.1
xc1n0 sn outp sky130_fd_pr__cap_mim_m3_1 w=30 l=35.1
xc1n1 sn outp sky130_fd_pr__cap_mim_m3_1 w=30 l=35.1
xc1n2 sn outp sky130_fd_pr__cap_mim_m3_1 w=30 l=35.1
xc1n3 sn outp sky130_fd_pr__cap_mim_m3_1 w=30 l=35.1

* DAC1 resistors, two units in parallel (Ru/2) a side
xrdp0 dacp sp vss sky130_fd_pr__res_high_po w=1 l=245.15
xrdp1 dacp sp vss sky130_fd_pr__res_high_po w=1 l=245.15
xrdn0 dacn sn vss sky130_fd_pr__res_high_po w=1 l=245.15
xrdn1 dacn sn vss sky130_fd_pr__res_high_po w=1 l=245.15

* DAC1 reference switches, each under 100 ohm (0.25 % of Ru/2)
* p side: vrefn while dp, vrefp while dn
xsnp_ref dacp dp vrefn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ 70 ohm at ss
xspp_ref dacp dnb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 $ 84 ohm at ss, only 1.1 V of drive
* n side: vrefp while dp, vrefn while dn
xsnn_ref dacn dn vrefn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ 70 ohm at ss
xspn_ref dacn dpb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 $ 84 ohm at ss, only 1.1 V of drive
* vcm switches, first half period
* They must pull the DAC node back from the reference quickly after the pulse, because the
* node charge that drains through the DAC resistor meanwhile lengthens the pulse.
xsnp_cm dacp dz vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xspp_cm dacp dzb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsnn_cm dacn dz vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xspn_cm dacn dzb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* C1 reset, a transmission gate across each capacitor
xsrnp sp rst outn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrpp sp rstb outn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrnn sn rst outp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrpn sn rstb outp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends rnet1
