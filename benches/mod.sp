* hursd2 modulator: first wake, conversion, power-down, measured wake and density window
.param vin_fs=0
.include mod_rig.inc
.include mod_levels.inc
.include dc_drive.inc
.include bias.inc

* first wake at 0.1 us, power-down at 2.1 us, measured wake at 3.5609 us
* The measured wake is 13 clock periods earlier than the 6.1 us it once was, so it meets the clock at
* the same phase and wake_us stays comparable with earlier runs.
ven en_src 0 pwl(0 0 100n 0 101n {vdd} 2100n {vdd} 2101n 0 3560.9375n 0 3561.9375n {vdd})

* bias current meter
ebias_copy bias_copy 0 nres_tap 0 1
xrbias_copy bias_copy bias_meter rref_copy
vbias_meter bias_meter 0 0

.control
set num_threads=1
save v(q) v(clk) v(en) v(vdd) i(vdd) v(inp_src) v(inn_src) v(vrefp_src) v(vrefn_src) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) i(vbias_meter)
tran 10n 57.7u 0 10n

let ibias = i(vbias_meter)
set wr_singlescale
set wr_vecnames
wrdata mod.dat v(q) v(clk) v(en) v(vdd) i(vdd) v(inp_src) v(inn_src) v(vrefp_src) v(vrefn_src) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) ibias
.endc
.end
