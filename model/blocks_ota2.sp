* hursd2 model parameters: OTA2 input error against output voltage and current
* The model script puts the corner's header and cells ahead of this text.

* bench supply, references, reset released and DAC parked
.include ../benches/integ_rig.inc
vhold hold 0 {vcm}
vck ck 0 0

* OTA2 error, loaded by C2 and the comparator
xbias_b vdd 0 en ib1_b ib2_b ibc_b bias
xdiode_b1 ib1_b ib1_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The OTA sits in unity feedback through 1 Mohm and is driven through its range and back, slowly,
* at each of five output currents, from a start at zero. Newton iteration fails at nearly every point of a DC sweep of
* this loop, while a transient converges at once. The mean of the rising and falling ramps at each
* output voltage cancels the OTA's slew term, and the resistors carry under 0.7 uA.
vdrive_b drive_b 0 pwl(0 0 25u -1.5 75u 1.5 125u -1.5 175u 1.5 225u -1.5 275u 1.5 325u -1.5 375u 1.5 425u -1.5 475u 1.5 525u -1.5)
bdp_b dp_b 0 v = {vcm} + v(drive_b)/2
bdn_b dn_b 0 v = {vcm} - v(drive_b)/2
rinp_b dp_b sp_b 1meg
rinn_b dn_b sn_b 1meg
rfbp_b sp_b on_b 1meg
rfbn_b sn_b op_b 1meg
* capacitors across the resistors hold the feedback factor at one half above the resistors' corner,
* so the loop keeps the phase margin it has in its integrator
cinp_b dp_b sp_b 5p
cinn_b dn_b sn_b 5p
cfbp_b sp_b on_b 5p
cfbn_b sn_b op_b 5p
xota_b vdd 0 en vcm sp_b sn_b op_b on_b cm_b cm_b ib2_b ota2
cw_cm_b cm_b 0 10f
iout_b op_b on_b pwl(0 0 24.9u 0 25u -20u 125u -20u 125.1u -10u 225u -10u 225.1u 0u 325u 0u 325.1u 10u 425u 10u 425.1u 20u)
* The OTA has a second operating point with both outputs at a rail, so the search starts at vcm.
.nodeset v(op_b)={vcm} v(on_b)={vcm}
xnet2_b vdd 0 hold hold hold hold op_b on_b vrefp vrefn vcm dp dpb dn dnb dz dzb rst rstb rnet2
xcomp_b vdd 0 en ck op_b on_b q_b qb_b ibc_b comp
cw_op_b op_b 0 30f
cw_on_b on_b 0 30f
cq_b q_b 0 10f
cqb_b qb_b 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* input error, the output driven through its range at five output currents
tran 0.1u 525u 0 0.5u
wrdata ota2_error.dat v(op_b,on_b) v(sp_b,sn_b)

.endc
