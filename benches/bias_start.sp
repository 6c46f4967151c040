* hursd2 bias start-up under a slow supply ramp and after a short power-down
.include bias.inc
xbias vdd_bias 0 en ib1_out ib2_out ibc_out bias

* output current meters
vota1_meter ib1 ib1_out 0
vota2_meter ib2 ib2_out 0
vcomp_meter ibc ibc_out 0

* loads, the two OTAs with inputs at vcm and the comparator's diode PMOS
xota1 vdd 0 en vcm vcm vcm o1p o1n cm1 cm1 ib1 ota1
xota2 vdd 0 en vcm vcm vcm o2p o2n cm2 cm2 ib2 ota2
xlc ibc ibc vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
clc ibc 0 200f $ bias line and the comparator's mirror gates
cw_ib1 ib1 0 30f $ wire estimate, bias line
cw_ib2 ib2 0 30f $ wire estimate, bias line

* supplies and reference
* The bias has a source of its own, with the same ramp, so that its current is read apart from
* the OTAs.
vdd vdd 0 pwl(0 0 100u {vdd})
vdd_bias vdd_bias 0 pwl(0 0 100u {vdd})
vcm_src vcm_src 0 {vcm}
rcm vcm_src vcm 10

* en follows the supply ramp, then is low from 140 us to 145 us
ven en_src 0 pwl(0 0 100u {vdd} 140u {vdd} 140.01u 0 145u 0 145.01u {vdd})
ren en_src en 1k

* bias current meter
ebias_copy bias_copy 0 xbias.nres 0 1
xrbias_copy bias_copy bias_meter rref_copy
vbias_meter bias_meter 0 0

.save i(vdd_bias) v(vdd_bias) i(vbias_meter) v(xbias.arm) v(xbias.armb) v(xbias.su)
.save i(vota1_meter) i(vota2_meter) i(vcomp_meter)

.control
set num_threads=1
tran 5n 160u 0 10n

let ibias = abs(i(vbias_meter))
let iota1 = abs(i(vota1_meter))
let iota2 = abs(i(vota2_meter))
let icomp = abs(i(vcomp_meter))

* settled values after the ramp and after the wake
* Each result starts at -1 because a measure that finds nothing keeps the old value, and the check
* below rejects it.
let ibias_ramp = -1
let ibias_wake = -1
let arm_ramp = -1
let arm_wake = -1
let armb_ramp = -1
let armb_wake = -1
let su_ramp = -1
let su_wake = -1
let supply = -1
let idd_wake = -1
let iota1_wake = -1
let iota2_wake = -1
let icomp_wake = -1
meas tran ibias_ramp find ibias at=139u
meas tran ibias_wake find ibias at=159u
meas tran arm_ramp find v(xbias.arm) at=139u
meas tran arm_wake find v(xbias.arm) at=159u
meas tran armb_ramp find v(xbias.armb) at=139u
meas tran armb_wake find v(xbias.armb) at=159u
meas tran su_ramp find v(xbias.su) at=139u
meas tran su_wake find v(xbias.su) at=159u
meas tran supply find v(vdd_bias) at=159u
meas tran idd_wake find i(vdd_bias) at=159u
meas tran iota1_wake find iota1 at=159u
meas tran iota2_wake find iota2 at=159u
meas tran icomp_wake find icomp at=159u

* settling within 1 % after en rises at 145 us
* Each time is the last sample still outside 1 %. A max measure finds a value even when a current
* never settles, where a crossing measure would find nothing and void the run.
let late_bias = (abs(ibias/ibias_wake - 1) gt 0.01)*time
let late_ota1 = (abs(iota1/iota1_wake - 1) gt 0.01)*time
let late_ota2 = (abs(iota2/iota2_wake - 1) gt 0.01)*time
let late_comp = (abs(icomp/icomp_wake - 1) gt 0.01)*time
let tbias = -1
let tota1 = -1
let tota2 = -1
let tcomp = -1
meas tran tbias max late_bias from=145u to=160u
meas tran tota1 max late_ota1 from=145u to=160u
meas tran tota2 max late_ota2 from=145u to=160u
meas tran tcomp max late_comp from=145u to=160u

* figures
* A bias that is still below half its design value never started, and that counts as an error of
* the whole bias current. So does a start-up latch that still holds its pull-down on bp: arm must
* sit near vss, armb near the supply and su near vss once the core runs.
let found = ibias_ramp gt -1 and ibias_wake gt -1 and arm_ramp gt -1 and arm_wake gt -1 and armb_ramp gt -1 and armb_wake gt -1 and su_ramp gt -1 and su_wake gt -1 and supply gt 0
if found
  let ibias_final = max(ibias_ramp, ibias_wake)
  let arm_mv = 1000*max(arm_ramp, arm_wake)
  let armb_mv = 1000*(supply - min(armb_ramp, armb_wake))
  let su_mv = 1000*max(su_ramp, su_wake)
  print arm_mv armb_mv su_mv
  if ibias_final lt 0.5e-6*bias_design_ua
    echo bias_start: the bias did not start
    let error_pct = 100
  else
    if arm_mv gt 100*supply | armb_mv gt 100*supply | su_mv gt 10
      echo bias_start: the start-up latch did not let go
      let error_pct = 100
    else
      let error_pct = abs(ibias_ramp - ibias_wake)/ibias_final*100
    end
  end
  let ibias_ua = ibias_wake*1e6
  print ibias_ua
  print error_pct
else
  echo bias_start: a measure found nothing and no error_pct is printed
end

* block current, own supply plus the three outputs
let found = idd_wake gt -1 and iota1_wake gt -1 and iota2_wake gt -1 and icomp_wake gt -1
if found
  let idd_ua = (iota1_wake + iota2_wake + icomp_wake - idd_wake)*1e6
  let iota1_ua = iota1_wake*1e6
  let iota2_ua = iota2_wake*1e6
  let icomp_ua = icomp_wake*1e6
  print idd_ua iota1_ua iota2_ua icomp_ua
end

let found = tbias gt 145u and tota1 gt 145u and tota2 gt 145u and tcomp gt 145u
if found
  let settle_us = (max(max(tbias, tota1), max(tota2, tcomp)) - 145u)*1e6
  print settle_us
end
.endc
.end
