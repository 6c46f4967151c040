* hursd2 modulator with a -6 dBFS sine, one wake, 8192-clock record from 4 us after enable
.param sine_bin=7 record_clocks=8192
.param sine_hz={sine_bin*5.12e6/record_clocks}
.include mod_rig.inc
.include mod_levels.inc

* -6 dBFS, 0.4 V differential peak, coherent with the record
vinp_src inp_src 0 sin({vcm} 0.2 {sine_hz})
vinn_src inn_src 0 sin({vcm} -0.2 {sine_hz})

* 8300 periods of the bench clock, written by `make sine` with scripts/clockgen.py
.include ../build/sine/clk_8300.inc

ven en_src 0 pwl(0 0 100n 0 101n {vdd})

.control
set num_threads=1
save v(q) v(clk) v(en)
tran 10n 1605u 0 10n
set wr_singlescale
set wr_vecnames
wrdata sine.dat v(q) v(clk) v(en)
.endc
.end
