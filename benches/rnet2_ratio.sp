* hursd2 rnet2 input to DAC resistor ratio, from two operating points

xnet vdd 0 vinp vinn sp sn outp outn vrefp vrefn vcm dp dpb dn dnb dz dzb rst rstb rnet2

.include rnet_ratio.inc
.end
