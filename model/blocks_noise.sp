* hursd2 model parameters: the integrators' input noise
* The model script puts the corner's header and cells ahead of this text.

* bench supply, references, reset released and DAC parked
.include ../benches/integ_rig.inc
vhold hold 0 {vcm}
vck ck 0 0

* first integrator with its next stage, for its OTA gain and .noise
* With the reset open the integrator has no DC feedback, so 100 Gohm across each C1 sets the
* operating point. Its corner is 0.19 Hz, two decades below the band.
xbias_d vdd 0 en ib1_d ib2_d ibc_d bias
vinp_d inp_d 0 dc {vcm} ac 1
vinn_d inn_d 0 {vcm}
rsinp_d inp_d vinp_d 50
rsinn_d inn_d vinn_d 50
xota_d vdd 0 en vcm sp_d sn_d x1p_d x1n_d cm_d cm_d ib1_d ota1
xnet_d vdd 0 vinp_d vinn_d sp_d sn_d x1p_d x1n_d vrefp vrefn vcm dp dpb dn dnb dz dzb rst rstb rnet1
cw_cm_d cm_d 0 10f
rdcp_d sp_d x1n_d 100G
rdcn_d sn_d x1p_d 100G
xi2_d vdd 0 en x1p_d x1n_d x2p_d x2n_d vrefp vrefn vcm dp dpb dn dnb dz dzb rst rstb ib2_d integ2
cw_x1p_d x1p_d 0 30f
cw_x1n_d x1n_d 0 30f
xcomp_d vdd 0 en ck x2p_d x2n_d q_d qb_d ibc_d comp
cq_d q_d 0 10f
cqb_d qb_d 0 10f

* second integrator, driven from a source in place of the first, for its OTA gain and .noise
xbias_e vdd 0 en ib1_e ib2_e ibc_e bias
xdiode_e1 ib1_e ib1_e vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vinp_e vinp_e 0 dc {vcm} ac 1
vinn_e vinn_e 0 {vcm}
xota_e vdd 0 en vcm sp_e sn_e x2p_e x2n_e cm_e cm_e ib2_e ota2
xnet_e vdd 0 vinp_e vinn_e sp_e sn_e x2p_e x2n_e vrefp vrefn vcm dp dpb dn dnb dz dzb rst rstb rnet2
cw_cm_e cm_e 0 10f
rdcp_e sp_e x2n_e 100G
rdcn_e sn_e x2p_e 100G
xcomp_e vdd 0 en ck x2p_e x2n_e q_e qb_e ibc_e comp
cw_x2p_e x2p_e 0 30f
cw_x2n_e x2n_e 0 30f
cq_e q_e 0 10f
cqb_e qb_e 0 10f

* KLU gives wrong .noise results, so the deck asks for the sparse solver
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point, trusted only with both integrators near vcm
op
let cm1_mv = 1000*abs(0.5*(v(x1p_d) + v(x1n_d)) - v(vcm))
let dm1_mv = 1000*abs(v(x1p_d) - v(x1n_d))
let cm2_mv = 1000*abs(0.5*(v(x2p_e) + v(x2n_e)) - v(vcm))
let dm2_mv = 1000*abs(v(x2p_e) - v(x2n_e))
echo "operating point: x1 common mode $&cm1_mv mV off vcm, differential $&dm1_mv mV; x2 $&cm2_mv mV, $&dm2_mv mV"
if cm1_mv > 50 | dm1_mv > 50 | cm2_mv > 50 | dm2_mv > 50
  echo "model blocks: an integrator sits away from its operating point"
  quit 1
end

* integrator input noise from 20 Hz to 20 kHz, flicker included
noise v(x1p_d, x1n_d) vinp_d dec 20 20 20k 1
setplot noise2
let total = inoise_total
echo "noise1_vrms = $&total"
noise v(x2p_e, x2n_e) vinp_e dec 20 20 20k 1
setplot noise4
let total = inoise_total
echo "noise2_vrms = $&total"
.endc
