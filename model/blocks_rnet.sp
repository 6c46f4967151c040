* hursd2 model parameters: loop network resistors, DAC legs and capacitors
* The model script puts the corner's header and cells ahead of this text.

* bench supply, references, reset released and DAC parked
.include ../benches/integ_rig.inc
vhold hold 0 {vcm}
vck ck 0 0

* loop networks: input resistors swept against held summing nodes, capacitors driven from the outputs
vip_c1 ip_c1 0 {vcm}
vsp_c1 sp_c1 0 {vcm}
vsn_c1 sn_c1 0 {vcm}
vop_c1 op_c1 0 dc {vcm} ac 1
xnet1_c vdd 0 ip_c1 hold sp_c1 sn_c1 op_c1 hold vrefp vrefn vcm dp dpb dn dnb dz dzb rst rstb rnet1
vip_c2 ip_c2 0 {vcm}
vsp_c2 sp_c2 0 {vcm}
vsn_c2 sn_c2 0 {vcm}
vop_c2 op_c2 0 dc {vcm} ac 1
xnet2_c vdd 0 ip_c2 hold sp_c2 sn_c2 op_c2 hold vrefp vrefn vcm dp dpb dn dnb dz dzb rst rstb rnet2

* DAC legs: each input resistor joined to its summing node, so a summing-node source carries the leg alone
vdp_l dp_l 0 0
vdpb_l dpb_l 0 {vdd}
vdn_l dn_l 0 0
vdnb_l dnb_l 0 {vdd}
vdz_l dz_l 0 {vdd}
vdzb_l dzb_l 0 0
vsp_l1 sp_l1 0 {vcm}
vsn_l1 sn_l1 0 {vcm}
xnet1_l vdd 0 sp_l1 sn_l1 sp_l1 sn_l1 hold hold vrefp vrefn vcm dp_l dpb_l dn_l dnb_l dz_l dzb_l rst rstb rnet1
vsp_l2 sp_l2 0 {vcm}
vsn_l2 sn_l2 0 {vcm}
xnet2_l vdd 0 sp_l2 sn_l2 sp_l2 sn_l2 hold hold vrefp vrefn vcm dp_l dpb_l dn_l dnb_l dz_l dzb_l rst rstb rnet2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* input resistors against the voltage across them
dc vip_c1 0.2 1.2 0.05
wrdata rin1.dat v(ip_c1) i(vsp_c1)
dc vip_c2 0.2 1.2 0.05
wrdata rin2.dat v(ip_c2) i(vsp_c2)

* DAC legs, q = 1 (p side to vrefn, n side to vrefp), then q = 0, then the vcm phase, each
* summing node swept on its own about vcm
alter vdz_l dc = 0
alter vdzb_l dc = $supply
alter vdp_l dc = $supply
alter vdpb_l dc = 0
foreach node sp_l1 sn_l1 sp_l2 sn_l2
  dc v$node 0.6 0.8 0.02
  wrdata leg_q1_$node i(v$node)
end
alter vdp_l dc = 0
alter vdpb_l dc = $supply
alter vdn_l dc = $supply
alter vdnb_l dc = 0
foreach node sp_l1 sn_l1 sp_l2 sn_l2
  dc v$node 0.6 0.8 0.02
  wrdata leg_q0_$node i(v$node)
end
alter vdn_l dc = 0
alter vdnb_l dc = $supply
alter vdz_l dc = $supply
alter vdzb_l dc = 0
foreach node sp_l1 sp_l2
  dc v$node 0.6 0.8 0.02
  wrdata leg_cm_$node i(v$node)
end

* capacitors at 100 kHz
ac lin 1 100k 100k
wrdata caps.dat i(vsn_c1) i(vsn_c2)
.endc
