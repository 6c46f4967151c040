* hursd2 model parameters: OTA1 input error against output voltage and current
* The model script puts the corner's header and cells ahead of this text.

* bench supply, references, reset released and DAC parked
.include ../benches/integ_rig.inc
vhold hold 0 {vcm}
vck ck 0 0

* OTA1 error: inputs from a source, output through a current source, loaded by C1 and R2
xbias_a vdd 0 en ib1_a ib2_a ibc_a bias
xdiode_a2 ib2_a ib2_a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode_ac ibc_a ibc_a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The OTA sits in unity feedback through 1 Mohm and is driven through its range and back, slowly,
* at each of five output currents, from a start at zero. Newton iteration fails at nearly every point of a DC sweep of
* this loop, while a transient converges at once. The mean of the rising and falling ramps at each
* output voltage cancels the OTA's slew term, and the resistors carry under 0.7 uA.
vdrive_a drive_a 0 pwl(0 0 25u -1.5 75u 1.5 125u -1.5 175u 1.5 225u -1.5 275u 1.5 325u -1.5 375u 1.5 425u -1.5 475u 1.5 525u -1.5)
bdp_a dp_a 0 v = {vcm} + v(drive_a)/2
bdn_a dn_a 0 v = {vcm} - v(drive_a)/2
rinp_a dp_a sp_a 1meg
rinn_a dn_a sn_a 1meg
rfbp_a sp_a on_a 1meg
rfbn_a sn_a op_a 1meg
* capacitors across the resistors hold the feedback factor at one half above the resistors' corner,
* so the loop keeps the phase margin it has in its integrator
cinp_a dp_a sp_a 5p
cinn_a dn_a sn_a 5p
cfbp_a sp_a on_a 5p
cfbn_a sn_a op_a 5p
xota_a vdd 0 en vcm sp_a sn_a op_a on_a cm_a cm_a ib1_a ota1
cw_cm_a cm_a 0 10f
iout_a op_a on_a pwl(0 0 24.9u 0 25u -20u 125u -20u 125.1u -10u 225u -10u 225.1u 0u 325u 0u 325.1u 10u 425u 10u 425.1u 20u)
* The OTA has a second operating point with both outputs at a rail, so the search starts at vcm.
.nodeset v(op_a)={vcm} v(on_a)={vcm}
xnet1_a vdd 0 hold hold hold hold op_a on_a vrefp vrefn vcm dp dpb dn dnb dz dzb rst rstb rnet1
xnet2_a vdd 0 op_a on_a hold hold hold hold vrefp vrefn vcm dp dpb dn dnb dz dzb rst rstb rnet2
cw_op_a op_a 0 30f
cw_on_a on_a 0 30f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* input error, the output driven through its range at five output currents
tran 0.1u 525u 0 0.5u
wrdata ota1_error.dat v(op_a,on_a) v(sp_a,sn_a)

.endc
