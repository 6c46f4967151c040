* Loop gains of an OTA in its integrator, shared by pm1 and pm2
* The deck names the OTA outputs op, on, the broken outputs xp, xn, the bias line source vib and the
* OTA supply branch vsup.
.control
set num_threads=1

* operating point; a bias that did not start voids every figure
op
let ibias_ua = -i(vib)*1e6
echo "ibias_ua = $&ibias_ua"
if ibias_ua < 2.5
  echo "the bias did not start, so no figure is printed"
  quit
end

* output common mode at the operating point
* The OTA also has a latched state with both outputs at a rail, and every figure below trusts
* the operating point, so no margin is printed when the output common mode is off by over 50 mV.
let cm_error = abs(0.5*(v(op) + v(on)) - v(vcm))
let cm_error_mv = 1000*cm_error
echo "cm_error_mv = $&cm_error_mv"
if cm_error > 0.05
  echo "the output common mode is away from vcm, so no margin is printed"
  quit
end

* differential loop, voltage injection
alter @vbrkp[acmag] = 0.5
alter @vbrkn[acmag] = 0.5
alter @vbrkn[acphase] = 180
ac dec 40 10k 1g
let tv = -(v(op) - v(on))/(v(xp) - v(xn))
set vplot = $curplot

* OTA gain with its real loads, from the same run
let av_db = db((v(op) - v(on))/(v(sp) - v(sn)))
let av_fu = -1
meas ac av_fu when av_db=0 fall=last
if av_fu > 0
  let ugf_mhz = av_fu/1e6
  echo "ugf_mhz = $&ugf_mhz"
end

* differential loop, current injection, then both combined as in Middlebrook's double injection
alter @vbrkp[acmag] = 0
alter @vbrkn[acmag] = 0
alter @ibrkp[acmag] = 0.5
alter @ibrkn[acmag] = 0.5
alter @ibrkn[acphase] = 180
ac dec 40 10k 1g
let idm = i(vbrkn) - i(vbrkp)
let ti = (1 - idm)/idm
let tv = {$vplot}.tv
let tdm = (tv*ti - 1)/(tv + ti + 2)
let dm_db = db(tdm)
let dm_ph = 180/pi*cph(tdm)
wrdata pm_loop.dat dm_db dm_ph
let dm_fu = -1
meas ac dm_fu when dm_db=0 fall=last
if dm_fu > 0
  meas ac dm_phu find dm_ph at=dm_fu
  let dm_deg = 180 + dm_phu
  let dm_mhz = dm_fu/1e6
  echo "dm_deg = $&dm_deg"
  echo "dm_mhz = $&dm_mhz"
end

* common-mode loop
alter @ibrkp[acmag] = 0
alter @ibrkn[acmag] = 0
alter @vcmbrk[acmag] = 1
ac dec 40 10k 1g
let tcm = -v(cms)/v(cmi)
let cm_db = db(tcm)
let cm_ph = 180/pi*cph(tcm)
let cm_fu = -1
meas ac cm_fu when cm_db=0 fall=last
if cm_fu > 0
  meas ac cm_phu find cm_ph at=cm_fu
  let cm_deg = 180 + cm_phu
  let cm_mhz = cm_fu/1e6
  echo "cm_deg = $&cm_deg"
  echo "cm_mhz = $&cm_mhz"
end

* OTA supply current, averaged over a short transient
option noinit
tran 5n 2u
meas tran isup avg i(vsup) from=1u to=2u
let iota_ua = isup*1e6
echo "iota_ua = $&iota_ua"
.endc
