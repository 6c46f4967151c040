* hursd2 bias alone: the three output currents into diode loads after a supply ramp

xbias vdd 0 en ib1 ib2 ibc bias

* Each output sinks from a diode PMOS of the OTAs' bias input size, through a 0 V source that
* reads its current.
xl1 l1 l1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xl2 l2 l2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xlc lc lc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
vsense1 l1 ib1 0
vsense2 l2 ib2 0
vsensec lc ibc 0

* supply and en ramp together, as at power-up
vdd vdd 0 pwl(0 0 20u {vdd})
ven en_src 0 pwl(0 0 20u {vdd})
ren en_src en 1k

.control
set num_threads=1
tran 10n 60u 0 50n

* settled currents, averaged over the last 10 us
* Each result starts at -1 because a measure that finds nothing keeps the old value.
let iota1 = -1
let iota2 = -1
let icomp = -1
let vnres = -1
meas tran iota1 avg i(vsense1) from=50u to=60u
meas tran iota2 avg i(vsense2) from=50u to=60u
meas tran icomp avg i(vsensec) from=50u to=60u
meas tran vnres avg v(xbias.nres) from=50u to=60u

let found = iota1 gt 0 and iota2 gt 0 and icomp gt 0
if found
  let iota1_ua = iota1*1e6
  let iota2_ua = iota2*1e6
  let icomp_ua = icomp*1e6
  let spread_pct = (max(max(iota1, iota2), icomp) - min(min(iota1, iota2), icomp))/iota1*100
  let nres_mv = vnres*1000
  print iota1_ua iota2_ua icomp_ua spread_pct nres_mv
  echo "iout_ua = $&iota1_ua"
  echo "iout_ua = $&iota2_ua"
  echo "iout_ua = $&icomp_ua"
else
  echo bias_cell: an output carries no current
end
.endc
.end
