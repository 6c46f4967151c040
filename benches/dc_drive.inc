* DC input at vin_fs of full scale and the 330-period bench clock

* input, +-0.8 V differential full scale
vinp_src inp_src 0 {vcm + 0.4*vin_fs}
vinn_src inn_src 0 {vcm - 0.4*vin_fs}

* 5.12 MHz clock with 20 ps rms jitter on every edge
.include ../tests/cases/clk_5m12_20ps.inc
