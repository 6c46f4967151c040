* hursd2 power-down supply current, entered from a running loop
.param vin_fs=0.3
.include mod_rig.inc
.include mod_levels.inc
.include dc_drive.inc

* wake at 0.1 us, power-down at 3.1 us
ven en_src 0 pwl(0 0 100n 0 101n {vdd} 3100n {vdd} 3101n 0)

.control
set num_threads=1

* Latch nodes that must sit at a rail in power-down. The wake chain runs extracted, where a stage's
* master node is the flat net xstageN_m.
set latch_nodes = ( q ready xdut.ck xdut.qb xdut.rst xdut.rstb xdut.dp xdut.dn xdut.dz xdut.xcomp.lp xdut.xcomp.ln xdut.xcomp.set xdut.xcomp.reset xdut.xwake.xstage1_m xdut.xwake.q1 xdut.xwake.xstage2_m xdut.xwake.q2 xdut.xwake.xstage3_m xdut.xwake.q3 xdut.xwake.xstage4_m xdut.xwake.q4 xdut.xwake.xstage5_m xdut.xwake.q5 xdut.xwake.holding )
let total = 0
save i(vdd) v(vdd) i(vinp_src) i(vinn_src)
foreach node $latch_nodes
  save v($node)
  let total = total + 1
end
* The 10 ns step limit of the mod deck. The 2 ns it had took 1.5 times the CPU, and the power-down
* current at ff, 1.9 V and 85 C moved by 0.06 % between them.
tran 1n 9.2u 0 10n

* average over 15 clock periods, once settled
let idd = 1
meas tran idd avg i(vdd) from=6u to=8.9297u
meas tran supply avg v(vdd) from=6u to=8.9297u

* input current, out of vinp and into vinn, through Rin and the DAC resistors parked at vcm
let inp = 1
let inn = -1
meas tran inp avg i(vinp_src) from=6u to=8.9297u
meas tran inn avg i(vinn_src) from=6u to=8.9297u

* every latch node must sit at a rail: its distance from the nearer rail, worst over the window
let off_rail = 0
let checked = 0
foreach node $latch_nodes
  let high = -1
  let low = -1
  meas tran high max v($node) from=6u to=8.9297u
  meas tran low min v($node) from=6u to=8.9297u
  if high ge 0 & low ge -0.5
    let off_rail = max(off_rail, min(high, supply - low))
    let checked = checked + 1
  else
    echo "pd: no level found for $node"
  end
end
echo "latch nodes checked: $&checked, worst distance from a rail: $&off_rail V"

if idd lt 0 & checked eq total & off_rail le 0.1
  let idd_ua = -idd*1e6
  echo "idd_ua = $&idd_ua"
else
  echo "pd: a latch node sits away from the rails or a measure failed, so idd_ua is not printed"
end
if inp lt 0 & inn gt 0
  let iin_ua = 0.5*(inn - inp)*1e6
  echo "iin_ua = $&iin_ua"
else
  echo "pd: an input current measure failed or has the wrong sign, so iin_ua is not printed"
end
.endc
.end
