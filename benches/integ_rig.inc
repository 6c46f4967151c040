* Integrator rig shared by pm1, pm2 and noise1: supply, references, enable, and the loop networks'
* switch phases held with the reset released and the DAC parked in its vcm phase.
* The deck wires the bias block and the integrator under test.

* supply and references
vdd vdd 0 {vdd}
vrefp_src vrefp_src 0 {vrefp}
vrefn_src vrefn_src 0 {vrefn}
vcm_src vcm_src 0 {vcm}
rrefp vrefp_src vrefp 10
rrefn vrefn_src vrefn 10
rcm vcm_src vcm 10
ven en 0 {vdd}

* reset released, DAC parked in its vcm phase
vrst rst 0 0
vrstb rstb 0 {vdd}
vdz dz 0 {vdd}
vdzb dzb 0 0
vdp dp 0 0
vdpb dpb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
