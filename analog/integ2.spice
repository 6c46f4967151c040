* Second integrator: ota2 on rnet2, common-mode loop closed here
.subckt integ2 vdd vss en vinp vinn outp outn vrefp vrefn vcm dp dpb dn dnb dz dzb rst rstb ibias
xota vdd vss en vcm sp sn outp outn cm cm ibias ota2
xnet vdd vss vinp vinn sp sn outp outn vrefp vrefn vcm dp dpb dn dnb dz dzb rst rstb rnet2
cw_cm cm vss 28.9f $ cms to cmi, top-level extraction of mod2 at 4c72a2b less the OTA's and network's own
.ends integ2
