* Input to DAC resistor ratio of an integrator network, shared by rnet1_ratio and rnet2_ratio
* The deck names the network xnet and wires its ports to the nets below.
* The summing nodes and outputs are held at vcm, as the OTA holds them. The DAC resistance is taken
* from its own node dacp (dacn) to the summing node, so the switch is left out.

vdd vdd 0 {vdd}
vrefp_src vrefp_src 0 {vrefp}
vrefn_src vrefn_src 0 {vrefn}
vcm_src vcm_src 0 {vcm}
rrefp vrefp_src vrefp 10
rrefn vrefn_src vrefn 10
rcm vcm_src vcm 10

* summing nodes and outputs at vcm
vsp sp 0 {vcm}
vsn sn 0 {vcm}
vop outp 0 {vcm}
von outn 0 {vcm}

* inputs, first at vcm
vinp_src inp_src 0 {vcm}
vinn_src inn_src 0 {vcm}
rsinp inp_src vinp 50
rsinn inn_src vinn 50

* switch drive, first with the DAC on the references (dp asserted)
vdp dp_src 0 {vdd}
vdpb dpb_src 0 {0 + 0}
vdn dn_src 0 {0 + 0}
vdnb dnb_src 0 {vdd}
vdz dz_src 0 {0 + 0}
vdzb dzb_src 0 {vdd}
vrst rst_src 0 {0 + 0}
vrstb rstb_src 0 {vdd}
rdp dp_src dp 1k
rdpb dpb_src dpb 1k
rdn dn_src dn 1k
rdnb dnb_src dnb 1k
rdz dz_src dz 1k
rdzb dzb_src dzb 1k
rrst rst_src rst 1k
rrstb rstb_src rstb 1k

.control
set num_threads=1

* DAC resistors, inputs at vcm
op
let rdac_p = abs((v(xnet.dacp) - v(sp))/i(vsp))
let rdac_n = abs((v(xnet.dacn) - v(sn))/i(vsn))
let dac_mv = 1000*abs(v(xnet.dacp) - v(sp))

* input resistors, DAC parked at vcm and 0.4 V on each input
alter vdp dc = 0
alter vdpb dc = {vdd}
alter vdz dc = {vdd}
alter vdzb dc = 0
alter vinp_src dc = {vcm + 0.4}
alter vinn_src dc = {vcm - 0.4}
op
let rin_p = abs((v(vinp) - v(sp))/i(vsp))
let rin_n = abs((v(vinn) - v(sn))/i(vsn))
let in_mv = 1000*abs(v(vinp) - v(sp))

* a switch that did not turn on leaves almost no voltage across its resistor
if op1.dac_mv > 300 & in_mv > 300
  let ratio_p = rin_p/op1.rdac_p
  let ratio_n = rin_n/op1.rdac_n
  let rin_kohm = rin_p/1000
  echo "rin_kohm = $&rin_kohm"
  echo "ratio = $&ratio_p"
  echo "ratio = $&ratio_n"
else
  echo "a DAC or input path carried no current, so no figure is printed"
end
.endc
