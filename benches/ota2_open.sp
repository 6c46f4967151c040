* hursd2 OTA2 open-loop gain and unity-gain frequency, fixed load
* Each output carries C2, 7.3 pF, to vcm: in the second integrator C2 runs from the output to the
* summing node, which the loop holds at vcm, with its bottom plate on the output as here. The
* comparator input and the wire to it add about 80 fF (the StrongARM gate and the wire estimates of
* the integrator bench). Nothing resistive loads the output, because the comparator draws no current.

.include ota_open.inc
xota vdd 0 en vcm inp inn outp outn cm cm ibias ota2

* The extracted cell also falls into the latched state at tt, so its first-stage outputs and tail
* get nodesets too.
.nodeset v(xota.o1p)=0.67 v(xota.o1n)=0.67 v(xota.tail)=1.17

* C2, four MIM units a side as in rnet2
xc2p0 vcm outp sky130_fd_pr__cap_mim_m3_1 w=30 l=30.1
xc2p1 vcm outp sky130_fd_pr__cap_mim_m3_1 w=30 l=30.1
xc2p2 vcm outp sky130_fd_pr__cap_mim_m3_1 w=30 l=30.1
xc2p3 vcm outp sky130_fd_pr__cap_mim_m3_1 w=30 l=30.1
xc2n0 vcm outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30.1
xc2n1 vcm outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30.1
xc2n2 vcm outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30.1
xc2n3 vcm outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30.1

* comparator input and wire
ccompp outp 0 80f
ccompn outn 0 80f
.end
