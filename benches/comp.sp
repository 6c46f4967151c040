* hursd2 comparator: decision time, smallest resolved input and kickback, with its real clock and loads

* supply
vdd vdd 0 {vdd}

* references through the buffer output resistance
vrefp_src vrefp_src 0 {vrefp}
vrefn_src vrefn_src 0 {vrefn}
vcm_src vcm_src 0 {vcm}
rrefp vrefp_src vrefp 10
rrefn vrefn_src vrefn 10
rcm vcm_src vcm 10

* 5.12 MHz clock with 20 ps rms jitter on every edge, through the clock buffer
.include ../tests/cases/clk_5m12_20ps.inc
rsclk clk_src clk 50
cpclk clk 0 50f
ven en_src 0 pwl(0 0 100n 0 101n {vdd})
rsen en_src en 200
xbuf vdd 0 en clk ck clkbuf
* wire loads cw_*: the top-level wiring of the drawn mod2, as analog/mod2.spice holds it
cw_ck ck 0 43.1f
xwake vdd 0 en ck rst rstb ready wake
cw_rst rst 0 75.1f
cw_rstb rstb 0 82.8f
cready ready 0 10f

* bias, with the two OTA inputs as diode loads
xbias vdd 0 en ib1 ib2 ibc bias
xload1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_ibc ibc 0 56.8f

* differential input, alternating in sign at 1 mV so q toggles on every decision
* It starts at -1 mV, then four periods at each of 1 mV, 100 uV, 10 uV and 1 uV. Each level is
* set 20 ns after the falling clock edge and decided at the next rising edge. Below 1 mV the signs
* run + - - +, so a comparator whose memory alternates or repeats its last decision fails.
vx2p x2p_src 0 pwl(0 {vcm - 500u}
+ 1114n {vcm - 500u} 1115n {vcm + 500u} 1309n {vcm + 500u} 1310n {vcm - 500u}
+ 1505n {vcm - 500u} 1506n {vcm + 500u} 1700n {vcm + 500u} 1701n {vcm - 500u}
+ 1895n {vcm - 500u} 1896n {vcm + 50u} 2091n {vcm + 50u} 2092n {vcm - 50u}
+ 2286n {vcm - 50u} 2287n {vcm - 50u} 2481n {vcm - 50u} 2482n {vcm + 50u}
+ 2677n {vcm + 50u} 2678n {vcm + 5u} 2872n {vcm + 5u} 2873n {vcm - 5u}
+ 3067n {vcm - 5u} 3068n {vcm - 5u} 3263n {vcm - 5u} 3264n {vcm + 5u}
+ 3458n {vcm + 5u} 3459n {vcm + 0.5u} 3653n {vcm + 0.5u} 3654n {vcm - 0.5u}
+ 3849n {vcm - 0.5u} 3850n {vcm - 0.5u} 4044n {vcm - 0.5u} 4045n {vcm + 0.5u})
vx2n x2n_src 0 pwl(0 {vcm + 500u}
+ 1114n {vcm + 500u} 1115n {vcm - 500u} 1309n {vcm - 500u} 1310n {vcm + 500u}
+ 1505n {vcm + 500u} 1506n {vcm - 500u} 1700n {vcm - 500u} 1701n {vcm + 500u}
+ 1895n {vcm + 500u} 1896n {vcm - 50u} 2091n {vcm - 50u} 2092n {vcm + 50u}
+ 2286n {vcm + 50u} 2287n {vcm + 50u} 2481n {vcm + 50u} 2482n {vcm - 50u}
+ 2677n {vcm - 50u} 2678n {vcm - 5u} 2872n {vcm - 5u} 2873n {vcm + 5u}
+ 3067n {vcm + 5u} 3068n {vcm + 5u} 3263n {vcm + 5u} 3264n {vcm - 5u}
+ 3458n {vcm - 5u} 3459n {vcm - 0.5u} 3653n {vcm - 0.5u} 3654n {vcm + 0.5u}
+ 3849n {vcm + 0.5u} 3850n {vcm + 0.5u} 4044n {vcm + 0.5u} 4045n {vcm - 0.5u})

* OTA2 output stand-in
* A 2 kohm source stands in for the OTA2 output, with its wire, the mod2 wire and its own
* common-mode sense network as load. C2 is left out, so the kickback figure is an upper bound.
rx2p x2p_src x2p 2k
rx2n x2n_src x2n 2k
cw_x2p x2p 0 45f
cw_x2n x2n 0 45f
xrsp x2p cms 0 sky130_fd_pr__res_high_po w=1 l=614
xrsn x2n cms 0 sky130_fd_pr__res_high_po w=1 l=614
xcsp x2p cms sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcsn x2n cms sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* comparator, with the decimator input on q
xcomp vdd 0 en ck x2p x2n q qb ibc comp
cw_q q 0 24.3f
cw_qb qb 0 12.7f
cdecim q 0 10f

* DAC driver on both loop networks, summing nodes and outputs held at vcm
xdrv vdd 0 en ck q qb dp dpb dn dnb dz dzb dacdrv
vhold hold 0 {vcm}
xnet1 vdd 0 hold hold hold hold hold hold vrefp vrefn vcm dp dpb dn dnb dz dzb rst rstb rnet1
xnet2 vdd 0 hold hold hold hold hold hold vrefp vrefn vcm dp dpb dn dnb dz dzb rst rstb rnet2
cw_dp dp 0 54.5f
cw_dpb dpb 0 60.3f
cw_dn dn 0 59.6f
cw_dnb dnb 0 48.1f
cw_dz dz 0 56.2f
cw_dzb dzb 0 55.5f

* time step control, not part of the circuit
* While a decision is still a few microvolts, its error does not show in the truncation error, and
* a step longer than the latch's regeneration time can flip its sign. vstep puts breakpoints every
* 100 ps over the first 10 ns of every period, from just before the rising clock edge, which keeps
* the step there under 50 ps, and the rest of the period runs at up to 1 ns.
vstep step 0 pwl(0 0 0.1n 0 0.2n 0 0.3n 0 0.4n 0 0.5n 0 0.6n 0 0.7n 0 0.8n 0 0.9n 0
+ 1n 0 1.1n 0 1.2n 0 1.3n 0 1.4n 0 1.5n 0 1.6n 0 1.7n 0 1.8n 0 1.9n 0
+ 2n 0 2.1n 0 2.2n 0 2.3n 0 2.4n 0 2.5n 0 2.6n 0 2.7n 0 2.8n 0 2.9n 0
+ 3n 0 3.1n 0 3.2n 0 3.3n 0 3.4n 0 3.5n 0 3.6n 0 3.7n 0 3.8n 0 3.9n 0
+ 4n 0 4.1n 0 4.2n 0 4.3n 0 4.4n 0 4.5n 0 4.6n 0 4.7n 0 4.8n 0 4.9n 0
+ 5n 0 5.1n 0 5.2n 0 5.3n 0 5.4n 0 5.5n 0 5.6n 0 5.7n 0 5.8n 0 5.9n 0
+ 6n 0 6.1n 0 6.2n 0 6.3n 0 6.4n 0 6.5n 0 6.6n 0 6.7n 0 6.8n 0 6.9n 0
+ 7n 0 7.1n 0 7.2n 0 7.3n 0 7.4n 0 7.5n 0 7.6n 0 7.7n 0 7.8n 0 7.9n 0
+ 8n 0 8.1n 0 8.2n 0 8.3n 0 8.4n 0 8.5n 0 8.6n 0 8.7n 0 8.8n 0 8.9n 0
+ 9n 0 9.1n 0 9.2n 0 9.3n 0 9.4n 0 9.5n 0 9.6n 0 9.7n 0 9.8n 0 9.9n 0
+ 10n 0 195.3125n 0) r=0 td=19.7n
rstep step 0 1k

.control
set num_threads=1
save v(vdd) v(ck) v(q) v(qb) v(x2p) v(x2n)

tran 10p 4.25u 0 1n
let half = 0.5*v(vdd)[0]
let xdiff = v(x2p) - v(x2n)

* one decision a period, from the rising edge at 1.19 us
let fails = 0
let worst_decision = 0
let worst_kick = 0
let resolved = 1
let smallest = 1
let level = 1e-3
let i = 0
while i < 16
  let start = 10e-9 + (6 + i)*195.3125e-9
  let trise = -1
  let tfall = -1
  let tq = -1
  let tqb = -1
  let qlate = -1
  meas tran trise when v(ck)=$&half rise=1 td=$&start
  meas tran tfall when v(ck)=$&half fall=1 td=$&start
  if trise <= 0 | tfall <= trise
    let fails = fails + 1
  else
    meas tran qlate find v(q) at=$&tfall
  end

  * q must hold the sign of this period's input at the falling edge
  if i < 4
    let positive = (i % 2 = 0)
  else
    let positive = (i % 4 = 0) | (i % 4 = 3)
  end
  * gt and lt here, since a > or < on a let line is taken as an output redirection
  if positive
    let right = qlate gt half
  else
    let right = qlate gt -0.5 and qlate lt half
  end
  if i % 4 = 0 & i > 0
    if resolved
      let smallest = level
    end
    let level = level/10
  end
  if right = 0
    let resolved = 0
  end

  * decision time and kickback at 1 mV, the later of q and qb
  if i < 4
    meas tran tq trig v(ck) val=$&half rise=1 td=$&start targ v(q) val=$&half cross=1 td=$&start
    meas tran tqb trig v(ck) val=$&half rise=1 td=$&start targ v(qb) val=$&half cross=1 td=$&start
    if tq <= 0 | tqb <= 0 | max(tq, tqb) > tfall - trise
      let fails = fails + 1
    end
    let worst_decision = max(worst_decision, max(tq, tqb))
    foreach edge trise tfall
      let tedge = $edge
      let before = tedge - 0.5e-9
      let after = tedge + 5e-9
      let base = 10
      let kmax = -1
      let kmin = 1
      meas tran base find xdiff at=$&before
      meas tran kmax max xdiff from=$&tedge to=$&after
      meas tran kmin min xdiff from=$&tedge to=$&after
      if kmax < kmin | abs(base) > 1
        let fails = fails + 1
      end
      let worst_kick = max(worst_kick, max(kmax - base, base - kmin))
    end
  end
  let i = i + 1
end
if resolved
  let smallest = level
end

* 1 uV is the floor of the search, so a figure of 1 means 1 uV or less
if fails = 0
  let decision_ns = worst_decision*1e9
  let kickback_mv = worst_kick*1e3
  echo "decision_ns = $&decision_ns"
  echo "kickback_mv = $&kickback_mv"
else
  echo "comp: $&fails clock or output measures failed, so no figure is printed"
  quit
end
if smallest < 1
  let resolve_uv = smallest*1e6
  echo "resolve_uv = $&resolve_uv"
else
  echo "comp: 1 mV did not resolve before the falling edge, so resolve_uv is not printed"
end
.endc
.end
