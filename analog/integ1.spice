* First integrator: ota1 on rnet1, common-mode loop closed here
.subckt integ1 vdd vss en vinp vinn outp outn vrefp vrefn vcm dp dpb dn dnb dz dzb rst rstb ibias
xota vdd vss en vcm sp sn outp outn cm cm ibias ota1
xnet vdd vss vinp vinn sp sn outp outn vrefp vrefn vcm dp dpb dn dnb dz dzb rst rstb rnet1
cw_cm cm vss 36.1f $ cms to cmi, top-level extraction of mod2 at 4c72a2b less the OTA's and network's own
.ends integ1
