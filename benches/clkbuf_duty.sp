* hursd2 clock buffer alone: change of the clock low time from input to output into a fixed load

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 5n 0 5.1n {vdd})

* 5.12 MHz bench clock with 200 ps edges
vclk clkin 0 pulse(0 {vdd} 20n 0.2n 0.2n 97.4625n 195.3125n)

xdut vdd 0 en clkin clk clkbuf

* Fixed load: the clock inputs of the comparator, the DAC driver and the wake chain, each as one
* inverter with the summed widths of that block's clock gates, and the 40 fF of top-level wire.
* Gate capacitance is almost all of the load, and an inverter gives it the same swing of
* channel charge and overlap as the real gates.
xcompp ldcomp clk vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xcompn ldcomp clk 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdrvp lddrv clk vdd vdd sky130_fd_pr__pfet_01v8 w=26.4 l=0.18 ad=7.656 as=7.656 pd=53.38 ps=53.38
xdrvn lddrv clk 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xwakep ldwake clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwaken ldwake clk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire clk 0 40f

.control
set num_threads=1
save v(vdd) v(clkin) v(clk)
tran 10p 1.4u 0 0.1n

* low time of the input and of the output over four periods, once settled
let half = 0.5*v(vdd)[0]
let worst = 0
let fails = 0
let k = 1
while k <= 4
  let tfall = -1
  let lowin = -1
  let lowout = -1
  meas tran tfall when v(clkin)=$&half fall=$&k td=0.5u
  let start = tfall - 1n
  meas tran lowin trig v(clkin) val=$&half fall=1 td=$&start targ v(clkin) val=$&half rise=1 td=$&start
  meas tran lowout trig v(clk) val=$&half fall=1 td=$&start targ v(clk) val=$&half rise=1 td=$&start
  if tfall <= 0 | lowin <= 0 | lowout <= 0
    let fails = fails + 1
  else
    let change = lowout - lowin
    echo "period $&k: input low $&lowin s, output low $&lowout s, change $&change s"
    let worst = max(worst, abs(change))
  end
  let k = k + 1
end

if fails = 0
  let duty_change_ns = worst*1e9
  echo "duty_change_ns = $&duty_change_ns"
else
  echo "clkbuf_duty: $&fails periods without both edges, so duty_change_ns is not printed"
end
.endc
.end
