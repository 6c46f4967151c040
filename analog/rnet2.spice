* Second integrator network: R2, C2, DAC2 (Ru) with its switches, C2 reset
.subckt rnet2 vdd vss vinp vinn sp sn outp outn vrefp vrefn vcm dp dpb dn dnb dz dzb rst rstb

* input resistors R2, one unit Ru = 80k each
xr2p vinp sp vss sky130_fd_pr__res_high_po w=1 l=245.15
xr2n vinn sn vss sky130_fd_pr__res_high_po w=1 l=245.15

* C2 = 7.3 pF a side, four MIM units, top plate on the summing node
xc2p0 sp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30.1
xc2p1 sp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30.1
xc2p2 sp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30.1
xc2p3 sp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30.1
xc2n0 sn outp sky130_fd_pr__cap_mim_m3_1 w=30 l=30.1
xc2n1 sn outp sky130_fd_pr__cap_mim_m3_1 w=30 l=30.1
xc2n2 sn outp sky130_fd_pr__cap_mim_m3_1 w=30 l=30.1
xc2n3 sn outp sky130_fd_pr__cap_mim_m3_1 w=30 l=30.1

* DAC2 resistor, one unit Ru a side
xrdp dacp sp vss sky130_fd_pr__res_high_po w=1 l=245.15
xrdn dacn sn vss sky130_fd_pr__res_high_po w=1 l=245.15

* DAC2 reference switches, each under 200 ohm (0.25 % of Ru)
* p side: vrefn while dp, vrefp while dn
xsnp_ref dacp dp vrefn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 140 ohm at ss
xspp_ref dacp dnb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ 170 ohm at ss, only 1.1 V of drive
* n side: vrefp while dp, vrefn while dn
xsnn_ref dacn dn vrefn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 140 ohm at ss
xspn_ref dacn dpb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ 170 ohm at ss, only 1.1 V of drive
* vcm switches, first half period
* They must pull the DAC node back from the reference quickly after the pulse, because the
* node charge that drains through the DAC resistor meanwhile lengthens the pulse.
xsnp_cm dacp dz vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xspp_cm dacp dzb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsnn_cm dacn dz vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xspn_cm dacn dzb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* C2 reset, a transmission gate across each capacitor
xsrnp sp rst outn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrpp sp rstb outn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrnn sn rst outp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrpn sn rstb outp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends rnet2
