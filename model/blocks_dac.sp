* hursd2 model parameters: DAC1 pulse timing from the clock input, one pulse of each sign
* The model script puts the corner's header and cells ahead of this text.

vdd vdd 0 {vdd}
vrefp_src vrefp_src 0 {vrefp}
vrefn_src vrefn_src 0 {vrefn}
vcm_src vcm_src 0 {vcm}
rrefp vrefp_src vrefp 10
rrefn vrefn_src vrefn 10
rcm vcm_src vcm 10
ven en_src 0 pwl(0 0 10n 0 11n {vdd})
rsen en_src en 200

* 5.12 MHz clock without jitter, rising at 50 ns
vclk clk_src 0 pulse(0 {vdd} 49.9n 0.2n 0.2n 97.4625n 195.3125n)
rsclk clk_src clk 50
cpclk clk 0 50f
xbuf vdd 0 en clk ck clkbuf
cw_ck ck 0 40f

* q as the comparator's latch gives it, 1 in the second period and 0 in the third
vq q_src 0 pwl(0 0 249.3n 0 249.5n {vdd} 444.6n {vdd} 444.8n 0)
vqb qb_src 0 pwl(0 {vdd} 249.3n {vdd} 249.5n 0 444.6n 0 444.8n {vdd})
rq q_src q 500
rqb qb_src qb 500
cw_q q 0 20f
cw_qb qb 0 20f

* DAC driver on both loop networks, summing nodes and outputs held at vcm
xdrv vdd 0 en ck q qb dp dpb dn dnb dz dzb dacdrv
vrst rst 0 0
vrstb rstb 0 {vdd}
vhold hold 0 {vcm}
vsump sump 0 {vcm}
vsumn sumn 0 {vcm}
xnet1 vdd 0 hold hold sump sumn hold hold vrefp vrefn vcm dp dpb dn dnb dz dzb rst rstb rnet1
xnet2 vdd 0 hold hold hold hold hold hold vrefp vrefn vcm dp dpb dn dnb dz dzb rst rstb rnet2
cw_dp dp 0 60f
cw_dpb dpb 0 60f
cw_dn dn 0 60f
cw_dnb dnb 0 60f
cw_dz dz 0 60f
cw_dzb dzb 0 60f

* Gear integration, because trapezoidal ringing in the summing-node currents of the extracted rnet1
* distorts the charge of a pulse.
.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 700n 0 1n
wrdata dac_pulses.dat v(clk) i(vsump) i(vsumn)
.endc
