* hursd2 DAC driver alone: reference switch pulse widths against the clock low time into a fixed load

vdd vdd 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vcm vcm 0 {vcm}
ven en 0 pwl(0 0 5n 0 5.1n {vdd})

* 5.12 MHz clock through an inverter of the clock buffer's output size, from 200 ps edges
vdrive drive 0 pulse({vdd} 0 97.55625n 0.2n 0.2n 97.4625n 195.3125n)
xckp clk drive vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.18 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36
xckn clk drive 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cwclk clk 0 40f

* q and qb change 5 ns after each rising clock edge, as a comparator decision would, and alternate,
* so that dp and dn pulse in turn. Each comes from an inverter with the output devices of the
* comparator's SR latch: three 3 um PMOS in series and one 1.68 um NMOS.
vqin qin 0 pulse(0 {vdd} 102.6n 0.2n 0.2n 195.1125n 390.625n)
vqbin qbin 0 pulse({vdd} 0 102.6n 0.2n 0.2n 195.1125n 390.625n)
xqp1 qs1 qin vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
xqp2 qs2 qin qs1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
xqp3 q qin qs2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
xqn q qin 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqbp1 qbs1 qbin vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
xqbp2 qbs2 qbin qbs1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
xqbp3 qb qbin qbs2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
xqbn qb qbin 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cwq q 0 20f
cwqb qb 0 20f
cdecim q 0 10f

xdrv vdd 0 en clk q qb dp dpb dn dnb dz dzb dacdrv

* Fixed load: the switch gates of rnet1 and rnet2 that each output drives at the top level, with
* their sizes, and the 60 fF of wire that the modulator's DAC driver bench puts on every line.
* Source and drain of each switch sit at the reference that it passes, where the DAC node is while
* the switch is on.
xn1p vrefn dp vrefn 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xn2p vrefn dp vrefn 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xn1n vrefn dn vrefn 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xn2n vrefn dn vrefn 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xp1p vrefp dpb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
xp2p vrefp dpb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xp1n vrefp dnb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
xp2n vrefp dnb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xz1p vcm dz vcm 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xz1n vcm dz vcm 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xz2p vcm dz vcm 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xz2n vcm dz vcm 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xzb1p vcm dzb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xzb1n vcm dzb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xzb2p vcm dzb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xzb2n vcm dzb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
cwdp dp 0 60f
cwdpb dpb 0 60f
cwdn dn 0 60f
cwdnb dnb 0 60f
cwdz dz 0 60f
cwdzb dzb 0 60f

.control
set num_threads=1
save v(vdd) v(clk) v(dp) v(dn)

* Six clock periods. The step limit of 1 ns only bounds the flat stretches, and the edges are
* timed by the truncation error control.
tran 10p 1.37u 0 1n

* pulse width at half supply less the clock low time, every period
let half = 0.5*v(vdd)[0]
let fails = 0
let pulses_p = 0
let pulses_n = 0
let worst = 0
let k = 1
while k <= 6
  let tfall = -1
  let low = -1
  meas tran tfall when v(clk)=$&half fall=$&k
  let start = tfall - 1n
  let stop = tfall + 100n
  meas tran low trig v(clk) val=$&half fall=1 td=$&start targ v(clk) val=$&half rise=1 td=$&start
  meas tran peakp max v(dp) from=$&start to=$&stop
  meas tran peakn max v(dn) from=$&start to=$&stop
  let width = -1
  if peakp > half & peakn < half
    let pulses_p = pulses_p + 1
    meas tran width trig v(dp) val=$&half rise=1 td=$&start targ v(dp) val=$&half fall=1 td=$&start
  end
  if peakn > half & peakp < half
    let pulses_n = pulses_n + 1
    meas tran width trig v(dn) val=$&half rise=1 td=$&start targ v(dn) val=$&half fall=1 td=$&start
  end
  if tfall <= 0 | low <= 0 | width <= 0
    let fails = fails + 1
  end
  let worst = max(worst, abs(width - low))
  let k = k + 1
end

echo "periods with a dp pulse: $&pulses_p, with a dn pulse: $&pulses_n"
if fails = 0 & pulses_p > 0 & pulses_n > 0
  let width_error_ns = worst*1e9
  echo "width_error_ns = $&width_error_ns"
else
  echo "a pulse measure failed or a phase never pulsed, so width_error_ns is not printed"
end
.endc
.end
