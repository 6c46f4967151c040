* hursd2 model parameters: comparator offset from a staircase input, one step a decision
* The model script puts the corner's header and cells ahead of this text.

vdd vdd 0 {vdd}
ven en_src 0 pwl(0 0 10n 0 11n {vdd})
rsen en_src en 200

* 20 MHz clock, so nine decisions fit in half a microsecond once the bias has come within a few percent at 0.4 us
vclk clk_src 0 pulse(0 {vdd} 0.4u 0.2n 0.2n 24.8n 50n)
rsclk clk_src clk 50
cpclk clk 0 50f
xbuf vdd 0 en clk ck clkbuf
cw_ck ck 0 40f

* input from -0.8 mV to 0.8 mV in 0.2 mV steps, each step at a falling edge, through an OTA2-like source
vx2p x2p_src 0 pwl(0 {vcm - 0.4m} 0.4250u {vcm - 0.4m} 0.4251u {vcm - 0.3m} 0.4750u {vcm - 0.3m}
+ 0.4751u {vcm - 0.2m} 0.5250u {vcm - 0.2m} 0.5251u {vcm - 0.1m} 0.5750u {vcm - 0.1m} 0.5751u {vcm}
+ 0.6250u {vcm} 0.6251u {vcm + 0.1m} 0.6750u {vcm + 0.1m} 0.6751u {vcm + 0.2m} 0.7250u {vcm + 0.2m}
+ 0.7251u {vcm + 0.3m} 0.7750u {vcm + 0.3m} 0.7751u {vcm + 0.4m})
vx2n x2n_src 0 pwl(0 {vcm + 0.4m} 0.4250u {vcm + 0.4m} 0.4251u {vcm + 0.3m} 0.4750u {vcm + 0.3m}
+ 0.4751u {vcm + 0.2m} 0.5250u {vcm + 0.2m} 0.5251u {vcm + 0.1m} 0.5750u {vcm + 0.1m} 0.5751u {vcm}
+ 0.6250u {vcm} 0.6251u {vcm - 0.1m} 0.6750u {vcm - 0.1m} 0.6751u {vcm - 0.2m} 0.7250u {vcm - 0.2m}
+ 0.7251u {vcm - 0.3m} 0.7750u {vcm - 0.3m} 0.7751u {vcm - 0.4m})
rx2p x2p_src x2p 2k
rx2n x2n_src x2n 2k
cw_x2p x2p 0 30f
cw_x2n x2n 0 30f

xbias vdd 0 en ib1 ib2 ibc bias
xdiode1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcomp vdd 0 en ck x2p x2n q qb ibc comp
cq q 0 30f $ decimator and DAC driver inputs
cqb qb 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* A step longer than the latch's regeneration time can flip its sign, so the limit is 100 ps.
tran 0.1n 0.86u 0.35u 0.1n
wrdata comp_steps.dat v(q) v(ck) v(x2p,x2n)
.endc
