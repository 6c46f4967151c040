* The modulator's levels above the leaf cells, from their netlists with the top-level wiring values;
* the leaf cells come from the configuration's netlist.
.include ../analog/integ1.spice
.include ../analog/integ2.spice
.include ../analog/mod2.spice

* the reference resistor's node, for the bias meter
ebias_tap nres_tap 0 xdut.xbias.nres 0 1
