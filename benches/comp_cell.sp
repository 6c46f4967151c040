* hursd2 comparator alone: input offset by a search, and decision time at 1 mV beyond that threshold into a fixed load

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
ibias ibias 0 {5e-6 + 0}
ven en 0 pwl(0 0 5n 0 5.1n {vdd})

* 5.12 MHz clock through an inverter of the clock buffer's output size, from 200 ps edges
vdrive drive 0 pulse({vdd} 0 97.55625n 0.2n 0.2n 97.4625n 195.3125n)
xckp clk drive vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.18 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36
xckn clk drive 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cwclk clk 0 40f

* Input: swing alternates in sign at every falling clock edge (+, -, +, -), and test is a fixed
* difference on top, which the offset search steps. Both sides see OTA2's output resistance and
* the 45 fF of its wire.
.param swing=1m test=0
vswingp x2p_mid vcm pwl(0 {swing/2} 215.3n {swing/2} 215.4n {-swing/2} 410.6n {-swing/2}
+ 410.7n {swing/2} 605.9n {swing/2} 606n {-swing/2})
vswingn x2n_mid vcm pwl(0 {-swing/2} 215.3n {-swing/2} 215.4n {swing/2} 410.6n {swing/2}
+ 410.7n {-swing/2} 605.9n {-swing/2} 606n {swing/2})
vtestp x2p_src x2p_mid {test/2}
vtestn x2n_src x2n_mid {-test/2}
rx2p x2p_src x2p 2k
rx2n x2n_src x2n 2k
cwx2p x2p 0 45f
cwx2n x2n 0 45f

xcomp vdd 0 en clk x2p x2n q qb ibias comp

* Fixed load: at the top level q and qb each drive one data inverter of the DAC driver (its
* own device sizes here), over 20 fF of wire, and q also the decimator's 10 fF input.
xdqp dq q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdqn dq q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdqbp dqb qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdqbn dqb qb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwq q 0 20f
cwqb qb 0 20f
cdecim q 0 10f

* time step control, not part of the circuit
* Breakpoints every 100 ps over the first 10 ns of every period, from 0.3 ns before the rising
* clock edge, keep the step under the latch's regeneration time while a decision is still small.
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
+ 10n 0 195.3125n 0) r=0 td=97.4n
rstep step 0 1k

.control
set num_threads=1
save v(vdd) v(clk) v(q) v(qb)

* Offset: bisect the fixed input over +-200 mV with one decision a run, at the first rising edge.
* q high means the input was above the threshold. 15 steps leave 12 uV. The bounds are kept in
* shell variables, because every tran starts a new plot and the vectors stay behind in the old one.
set low = -200e-3
set high = 200e-3
alterparam swing = 0
repeat 15
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam test = $middle
  reset
  tran 10p 150n 0 1n
  let qend = v(q)[length(v(q)) - 1]
  if qend gt 0.5*v(vdd)[0]
    set high = "$middle"
  else
    set low = "$middle"
  end
end
let threshold = ($low + $high)/2
let offset_mv = 1e3*threshold
let spread = $high - $low
let found = spread lt 20e-6 & abs(offset_mv) lt 199
if found
  echo "offset_mv = $&offset_mv"
else
  echo "comp_cell: the threshold lies outside the search range, so no offset is printed"
end

* Decision time over the three edges after the first, the later of q and qb at half supply. The
* 1 mV swing is centred on the threshold found above, so it is 1 mV of overdrive whatever the offset.
if found
  set threshold = "$&threshold"
  alterparam swing = 1m
  alterparam test = $threshold
  reset
  tran 10p 800n 0 1n
  let half = 0.5*v(vdd)[0]
  let fails = 0
  let worst = 0
  let i = 1
  while i < 4
    let start = 10e-9 + i*195.3125e-9
    let trise = -1
    let tfall = -1
    let tq = -1
    let tqb = -1
    let qlate = -1
    meas tran trise when v(clk)=$&half rise=1 td=$&start
    meas tran tfall when v(clk)=$&half fall=1 td=$&start
    meas tran qlate find v(q) at=$&tfall
    meas tran tq trig v(clk) val=$&half rise=1 td=$&start targ v(q) val=$&half cross=1 td=$&start
    meas tran tqb trig v(clk) val=$&half rise=1 td=$&start targ v(qb) val=$&half cross=1 td=$&start

    * q must follow the input's sign, which alternates from + at the first edge
    if i % 2 = 0
      let right = qlate gt half
    else
      let right = qlate lt half
    end
    if trise <= 0 | tfall <= trise | tq <= 0 | tqb <= 0 | right = 0 | max(tq, tqb) > tfall - trise
      let fails = fails + 1
    end
    let worst = max(worst, max(tq, tqb))
    let i = i + 1
  end
  if fails = 0
    let decision_ns = worst*1e9
    echo "decision_ns = $&decision_ns"
  else
    echo "comp_cell: $&fails decisions missed or were not measured, so no decision time is printed"
  end
else
  echo "comp_cell: no threshold was found, so no decision time is printed"
end
.endc
.end
