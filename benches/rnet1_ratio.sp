* hursd2 rnet1 input to DAC resistor ratio, from two operating points

xnet vdd 0 vinp vinn sp sn outp outn vrefp vrefn vcm dp dpb dn dnb dz dzb rst rstb rnet1

.include rnet_ratio.inc
.end
