* The drawn modulator: the configuration's netlist is mod2 extracted whole, every level in it, and
* extraction names the bias cell's node nres xbias_nres.

* the reference resistor's node, for the bias meter
ebias_tap nres_tap 0 xdut.xbias_nres 0 1
