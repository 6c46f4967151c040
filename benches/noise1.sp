* hursd2 first integrator input noise, a .noise estimate, 20 Hz to 20 kHz, referred to vinp - vinn
.include ../analog/integ2.spice
.include integ_rig.inc

* bias
xbias vdd 0 en ib1 ib2 ibc bias

* input at vcm, driven on the p side for the input reference
vinp_src inp_src 0 dc {vcm} ac 1
vinn_src inn_src 0 {vcm}
rsinp inp_src vinp 50
rsinn inn_src vinn 50

* first integrator as integ1 joins ota1 and rnet1
xota vdd 0 en vcm sp sn x1p x1n cm cm ib1 ota1
xnet vdd 0 vinp vinn sp sn x1p x1n vrefp vrefn vcm dp dpb dn dnb dz dzb rst rstb rnet1
cw_cm cm 0 10f

* DC path across each C1 for the operating point
* With the reset open the integrator has no DC feedback, so the operating point is set by
* 100 Gohm across each C1. Its corner is 0.19 Hz, two decades below the band, and its current
* noise referred through Rin is 0.03 nV/rtHz against 36 nV/rtHz from Rin itself.
rdcp sp x1n 100G
rdcn sn x1p 100G

* next stage and the comparator, clock held low
xi2 vdd 0 en x1p x1n x2p x2n vrefp vrefn vcm dp dpb dn dnb dz dzb rst rstb ib2 integ2
cw_x1p x1p 0 30f
cw_x1n x1n 0 30f
cw_x2p x2p 0 30f
cw_x2n x2n 0 30f
vck ck 0 0
xcomp vdd 0 en ck x2p x2n q qb ibc comp
cq q 0 10f
cqb qb 0 10f

* KLU gives wrong .noise results, so the deck asks for the sparse solver
.options sparse

.control
set num_threads=1

* operating point, trusted only with both outputs near vcm
* The OTA also has a latched state with both outputs at a rail.
op
let cm_mv = 1000*abs(0.5*(v(x1p) + v(x1n)) - v(vcm))
let dm_mv = 1000*abs(v(x1p) - v(x1n))
echo "x1 common mode off vcm by $&cm_mv mV, differential $&dm_mv mV"
if cm_mv > 50 | dm_mv > 50
  echo "noise1: the first integrator sits away from its operating point, so no figure is printed"
  quit
end

* input noise over the band, flicker included, and each device's share for the post script
* The device list also shows that the res_high_po bodies make thermal noise here, which the
* resistor part of the budget relies on.
noise v(x1p, x1n) vinp_src dec 20 20 20k 1
setplot noise2
print all > noise_contributions.txt
let total = -1
let total = inoise_total
if total > 0
  let in_uv = total*1e6
  echo "in_uv = $&in_uv"
else
  echo "noise1: no integrated input noise, so in_uv is not printed"
end
.endc
.end
