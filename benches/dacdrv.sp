* hursd2 DAC phase timing: reference switch pulse widths, DAC1 pulse charge and clock duty against the bench clock
.param tclk=195.3125n

* supplies, one a block for the current figures
vdd vdd 0 {vdd}
vddbuf vddbuf 0 {vdd}
vdddrv vdddrv 0 {vdd}
vddcmp vddcmp 0 {vdd}
vddwk vddwk 0 {vdd}

* references through the buffer output resistance
vrefp_src vrefp_src 0 {vrefp}
vrefn_src vrefn_src 0 {vrefn}
vcm_src vcm_src 0 {vcm}
rrefp vrefp_src vrefp 10
rrefn vrefn_src vrefn 10
rcm vcm_src vcm 10

* 5.12 MHz clock with 20 ps rms jitter on every edge
.include ../tests/cases/clk_5m12_20ps.inc
rsclk clk_src clk 50
cpclk clk 0 50f

* enable early
ven en_src 0 pwl(0 0 100n 0 101n {vdd})
rsen en_src en 200

* clock buffer and its loads
xbuf vddbuf 0 en clk ck clkbuf
* wire loads cw_*: the top-level wiring of the drawn mod2, as analog/mod2.spice holds it
cw_ck ck 0 43.1f
xwake vddwk 0 en ck rst rstb ready wake
cw_rst rst 0 75.1f
cw_rstb rstb 0 82.8f
cready ready 0 10f

* comparator on a slow differential sine, so q runs in both states
* The sources stand in for the OTA2 outputs.
xbias vdd 0 en ib1 ib2 ibc bias
xload1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_ibc ibc 0 56.8f
vx2p x2p_src 0 sin({vcm} 10m 1meg 0 0 90)
vx2n x2n_src 0 sin({vcm} -10m 1meg 0 0 90)
rx2p x2p_src x2p 500
rx2n x2n_src x2n 500
cw_x2p x2p 0 30f
cw_x2n x2n 0 30f
xcomp vddcmp 0 en ck x2p x2n q qb ibc comp
cw_q q 0 24.3f
cw_qb qb 0 12.7f
cdecim q 0 10f

* DAC driver on both loop networks
* Summing nodes, outputs and inputs are held at vcm by a stiff source in place of the OTAs. The
* DAC1 summing nodes have sources of their own, whose currents are the DAC1 currents.
xdrv vdddrv 0 en ck q qb dp dpb dn dnb dz dzb dacdrv
vhold hold 0 {vcm}
vsump sump 0 {vcm}
vsumn sumn 0 {vcm}
xnet1 vdd 0 hold hold sump sumn hold hold vrefp vrefn vcm dp dpb dn dnb dz dzb rst rstb rnet1
xnet2 vdd 0 hold hold hold hold hold hold vrefp vrefn vcm dp dpb dn dnb dz dzb rst rstb rnet2
cw_dp dp 0 54.5f
cw_dpb dpb 0 60.3f
cw_dn dn 0 59.6f
cw_dnb dnb 0 48.1f
cw_dz dz 0 56.2f
cw_dzb dzb 0 55.5f

* replica DAC1 legs that set the switching thresholds
* A switch counts as switched where its leg carries half of its full current, which is where
* the switch resistance equals the DAC resistor. DAC2 has half the switch and twice the
* resistor, so it switches at the same gate voltage.
* Each gate ramps through the switch and back before the measured periods, and the threshold
* is the mean of the two crossings, so the lag of the leg's own capacitance cancels.
vtrn trn 0 {vrefn}
vtrp trp 0 {vrefp}
vtcm tcm 0 {vcm}
vtgn tgn 0 pwl(0 0 0.05u 0 0.35u {vdd} 0.45u {vdd} 0.75u 0)
vtgp tgp 0 pwl(0 {vdd} 0.05u {vdd} 0.35u 0 0.45u 0 0.75u {vdd})
xtrn1 tcm tdn 0 sky130_fd_pr__res_high_po w=1 l=245.15
xtrn2 tcm tdn 0 sky130_fd_pr__res_high_po w=1 l=245.15
xtsn tdn tgn trn 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xtrp1 tcm tdp 0 sky130_fd_pr__res_high_po w=1 l=245.15
xtrp2 tcm tdp 0 sky130_fd_pr__res_high_po w=1 l=245.15
xtsp tdp tgp trp vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54

* Gear integration, because trapezoidal ringing in the summing-node source currents of the extracted
* rnet1 moved the DAC1 charge width at ff to -0.86 ns. With gear it reads 0.027 ns there, against
* 0.038 ns for the schematic with trapezoidal integration.
.options method=gear

.control
set num_threads=1

* eight clock periods from 0.8 us, by then the bias and the comparator have settled
* Edges are timed by the truncation error control, and the step limit of 1 ns only bounds the
* flat stretches. Note that a limit of 20 ps lands one rounding step short of a clock corner and
* stops the run with timestep too small.
save v(vdd) v(clk) v(ck) v(dp) v(dpb) v(dn) v(dnb) i(vsump) i(vsumn) i(vddbuf) i(vdddrv) i(vddcmp) i(vddwk)
save v(tgn) v(tgp) i(vtrn) i(vtrp)
tran 10p 2.45u 0 1n

* switching thresholds, full current with the gate held on
let ileg_n = -i(vtrn)
let ileg_p = i(vtrp)
let ifulln = 0
let ifullp = 0
let thn_up = -1
let thn_down = -1
let thp_down = -1
let thp_up = -1
meas tran ifulln avg ileg_n from=0.38u to=0.42u
meas tran ifullp avg ileg_p from=0.38u to=0.42u
let halfn = 0.5*ifulln
let halfp = 0.5*ifullp
meas tran thn_up find v(tgn) when ileg_n=$&halfn cross=1
meas tran thn_down find v(tgn) when ileg_n=$&halfn cross=2
meas tran thp_down find v(tgp) when ileg_p=$&halfp cross=1
meas tran thp_up find v(tgp) when ileg_p=$&halfp cross=2
let thn = -1
let thp = -1
if abs(ifulln) > 1u & thn_up > 0 & thn_down > 0
  let thn = 0.5*(thn_up + thn_down)
end
if abs(ifullp) > 1u & thp_up > 0 & thp_down > 0
  let thp = 0.5*(thp_up + thp_down)
end
set thn = "$&thn"
set thp = "$&thp"
echo "switching thresholds: nmos $thn V, pmos $thp V"

* clock low time and pulse widths
let half = 0.5*v(vdd)[0]
let clock_fails = 0
let pulse_fails = 0
let charge_fails = 0
if thn <= 0 | thp <= 0
  let pulse_fails = pulse_fails + 1
end
let pulses_p = 0
let pulses_n = 0
let worst_edge = 0
let worst_duty = 0
let worst_refp = 0
let worst_refn = 0
let k = 1
while k <= 8
  let tfall = -1
  meas tran tfall when v(clk)=$&half fall=$&k td=0.8u
  let start = tfall - 1n
  let stop = tfall + 90n
  let lowin = -1
  let lowck = -1
  meas tran lowin trig v(clk) val=$&half fall=1 td=$&start targ v(clk) val=$&half rise=1 td=$&start
  meas tran lowck trig v(ck) val=$&half fall=1 td=$&start targ v(ck) val=$&half rise=1 td=$&start
  if tfall <= 0 | lowin <= 0 | lowck <= 0
    let clock_fails = clock_fails + 1
  end
  let worst_duty = max(worst_duty, abs(lowck - lowin))

  * which pulse this period holds
  meas tran peakp max v(dp) from=$&start to=$&stop
  meas tran peakn max v(dn) from=$&start to=$&stop
  let widthn = -1
  let widthp = -1
  if peakp > half & peakn < half
    let pulses_p = pulses_p + 1
    meas tran widthn trig v(dp) val=$thn rise=1 td=$&start targ v(dp) val=$thn fall=1 td=$&start
    meas tran widthp trig v(dpb) val=$thp fall=1 td=$&start targ v(dpb) val=$thp rise=1 td=$&start
  end
  if peakn > half & peakp < half
    let pulses_n = pulses_n + 1
    meas tran widthn trig v(dn) val=$thn rise=1 td=$&start targ v(dn) val=$thn fall=1 td=$&start
    meas tran widthp trig v(dnb) val=$thp fall=1 td=$&start targ v(dnb) val=$thp rise=1 td=$&start
  end
  if widthn <= 0 | widthp <= 0
    let pulse_fails = pulse_fails + 1
  end
  let worst_edge = max(worst_edge, max(abs(widthn - lowin), abs(widthp - lowin)))

  * DAC1 charge as a width: pulse charge over the settled current, on both sides
  * The window runs 40 ns past the pulse, so it holds the drain of the DAC node after the
  * reference switch opens. The vcm-phase current before the pulse is taken off as baseline.
  * The first period is left out: the integrator resets release just before it, and the
  * summing-node currents still ring, which moved its width by up to 0.2 ns.
  let before = tfall - 40n
  let open = tfall - 5n
  let settle = tfall + 60n
  let close = tfall + 140n
  foreach side sump sumn
    let base = 1
    let level = 1
    let charge = 1
    meas tran base avg i(v$side) from=$&before to=$&open
    meas tran level avg i(v$side) from=$&settle to=$&stop
    meas tran charge integ i(v$side) from=$&open to=$&close
    if abs(level - base) < 1u | abs(base) > 0.1u
      let charge_fails = charge_fails + 1
    end
    if k > 1 & abs(level - base) >= 1u & abs(base) <= 0.1u
      let error = (charge - base*(close - open))/(level - base) - lowin
      * a current into the summing node means the DAC node sat at vrefp
      if (level > base) = 1
        if abs(error) > abs(worst_refp)
          let worst_refp = error
        end
      else
        if abs(error) > abs(worst_refn)
          let worst_refn = error
        end
      end
    end
  end
  let k = k + 1
end

* block currents over the same window
let from = 0.8u
let to = 0.8u + 8*195.3125n
meas tran ibuf avg i(vddbuf) from=$&from to=$&to
meas tran idrv avg i(vdddrv) from=$&from to=$&to
meas tran icmp avg i(vddcmp) from=$&from to=$&to
meas tran iwk avg i(vddwk) from=$&from to=$&to
let idd_clkbuf_ua = -ibuf*1e6
let idd_dacdrv_ua = -idrv*1e6
let idd_comp_ua = -icmp*1e6
let idd_wake_ua = -iwk*1e6
print idd_clkbuf_ua idd_dacdrv_ua idd_comp_ua idd_wake_ua

echo "periods with a dp pulse: $&pulses_p, with a dn pulse: $&pulses_n"
if clock_fails = 0 & pulse_fails = 0 & pulses_p > 0 & pulses_n > 0
  let edge_skew_ns = worst_edge*1e9
  echo "edge_skew_ns = $&edge_skew_ns"
else
  echo "a pulse measure failed or a phase never pulsed, so edge_skew_ns is not printed"
end
if clock_fails = 0
  let duty_skew_ns = worst_duty*1e9
  echo "duty_skew_ns = $&duty_skew_ns"
else
  echo "a clock measure failed, so duty_skew_ns is not printed"
end
if clock_fails = 0 & charge_fails = 0 & pulses_p > 0 & pulses_n > 0
  let refp_ns = worst_refp*1e9
  let refn_ns = worst_refn*1e9
  echo "DAC1 charge width against the clock low time, worst return from vrefp: $&refp_ns ns, from vrefn: $&refn_ns ns"
  let charge_skew_ns = max(abs(refp_ns), abs(refn_ns))
  echo "charge_skew_ns = $&charge_skew_ns"
else
  echo "a DAC charge measure failed or a phase never pulsed, so charge_skew_ns is not printed"
end
.endc
.end
