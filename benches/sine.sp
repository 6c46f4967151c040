* hursd2 modulator with a -6 dBFS sine, one wake, 8192-clock record from 4 us after enable
.param sine_bin=7 record_clocks=8192
.param sine_hz={sine_bin*5.12e6/record_clocks}
.include mod_rig.inc

* -6 dBFS, 0.4 V differential peak, coherent with the record
vinp_src inp_src 0 sin({vcm} 0.2 {sine_hz})
vinn_src inn_src 0 sin({vcm} -0.2 {sine_hz})

* 8300 periods of the bench clock, written by `make sine` with scripts/clockgen.py
.include ../build/sine/clk_8300.inc

* step control, not part of the circuit
* With the rig's 10 ns step limit a decision on a few microvolts can stall near the latch's balance
* point for tens of nanoseconds, because the truncation error does not see it. vstep puts a breakpoint
* every 2 ns over the first 10 ns of each period, from 0.3 ns before the rising clock edge of the
* bench clock (first rising edge at 20 ns), which keeps the step there near 0.2 ns.
vstep step 0 pwl(0 0 2n 0 4n 0 6n 0 8n 0 10n 0 195.3125n 0) r=0 td=19.7n
rstep step 0 1k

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
