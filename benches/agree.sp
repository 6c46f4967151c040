* hursd2 modulator for the model agreement: one wake from power-down, then the density window
.param vin_fs=0
.include mod_rig.inc
.include dc_drive.inc

ven en_src 0 pwl(0 0 100n 0 101n {vdd})

.control
set num_threads=1
save v(q) v(clk) v(en) v(vdd)
tran 10n 54.6u 0 10n
set wr_singlescale
set wr_vecnames
wrdata agree.dat v(q) v(clk) v(en) v(vdd)
.endc
.end
