* hursd2 OTA1 loop gain in its integrator, differential and common-mode loops
.include ../analog/integ2.spice
.include integ_rig.inc

* bias
xbias vdd 0 en ib1_src ib2 ibc bias
vib ib1_src ib1 0

* inputs held at vcm
vin_src in_src 0 {vcm}
rsinp in_src vinp 50
rsinn in_src vinn 50

* OTA1 and rnet1 as integ1 joins them, with OTA1 on its own supply branch
vsup vdd vdd_ota 0
xota vdd_ota 0 en vcm sp sn op on cms cmi ib1 ota1
xnet vdd 0 vinp vinn sp sn xp xn vrefp vrefn vcm dp dpb dn dnb dz dzb rst rstb rnet1
cw_cm cms 0 10f $ wire estimate, cms to cmi

* common-mode break, a series source into the CMFB gate
vcmbrk cmi cms dc 0 ac 0

* Differential break at the OTA output: series sources toward the rnet and current injected on
* the OTA side. Both halves are driven in antiphase.
vbrkp xp op dc 0 ac 0
vbrkn xn on dc 0 ac 0
ibrkp 0 op dc 0 ac 0
ibrkn 0 on dc 0 ac 0

* next stage with its load
xi2 vdd 0 en xp xn x2p x2n vrefp vrefn vcm dp dpb dn dnb dz dzb rst rstb ib2 integ2
cw_xp xp 0 30f $ wire estimate
cw_xn xn 0 30f $ wire estimate
* comparator with its clock held low, so its inputs sit in the precharge state
vck ck 0 0
xcomp vdd 0 en ck x2p x2n q qb ibc comp
cq q 0 10f
cqb qb 0 10f

.include pm_loop.inc
.end
