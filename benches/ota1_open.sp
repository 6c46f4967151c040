* hursd2 OTA1 open-loop gain and unity-gain frequency, fixed load
* Load on each output: the 80 kohm input resistor of the next stage into its virtual ground at vcm,
* and 8.5 pF, the size of C1, to vcm.

vdd vdd 0 {vdd}
vcm_src vcm_src 0 {vcm}
rcm vcm_src vcm 10
ven en_src 0 {vdd}
ren en_src en 1k
ibias ibias 0 {5e-6 + 0}

* The loop is closed for DC only, through 1 Gohm from each output to the opposite input, and
* the test signal comes in through 1 F. The gain is taken between the OTA's own pins, so the
* feedback path does not enter it.
xota vdd 0 en vcm inp inn outp outn cm cm ibias ota1
rfbp outp inn 1g
rfbn outn inp 1g
vinp_src inp_src 0 dc {vcm} ac 0.5
vinn_src inn_src 0 dc {vcm} ac 0.5 180
rsinp inp_src inp_ac 50
rsinn inn_src inn_ac 50
cinp inp_ac inp 1
cinn inn_ac inn 1

* Like every unity-feedback hookup of this OTA, the DC loop also has a latched state with both
* outputs at the rail, which the solver finds on its own. The nodesets steer it to the working one.
.nodeset v(outp)={vcm} v(outn)={vcm} v(inp)={vcm} v(inn)={vcm}

* next-stage load
xr2p outp vcm 0 sky130_fd_pr__res_high_po w=1 l=245.15
xr2n outn vcm 0 sky130_fd_pr__res_high_po w=1 l=245.15
xc2p outp vcm sky130_fd_pr__cap_mim_m3_1 w=30 l=35.1
xc2p1 outp vcm sky130_fd_pr__cap_mim_m3_1 w=30 l=35.1
xc2p2 outp vcm sky130_fd_pr__cap_mim_m3_1 w=30 l=35.1
xc2p3 outp vcm sky130_fd_pr__cap_mim_m3_1 w=30 l=35.1
xc2n outn vcm sky130_fd_pr__cap_mim_m3_1 w=30 l=35.1
xc2n1 outn vcm sky130_fd_pr__cap_mim_m3_1 w=30 l=35.1
xc2n2 outn vcm sky130_fd_pr__cap_mim_m3_1 w=30 l=35.1
xc2n3 outn vcm sky130_fd_pr__cap_mim_m3_1 w=30 l=35.1

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)
ac dec 40 1 1g
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
let gain_db = db(gain)

* DC gain at the first point, 1 Hz, far below the first pole
let dc_gain_db = gain_db[0]
let ugf_hz = -1
meas ac ugf_hz when gain_db=0 fall=last
if ugf_hz > 0
  let ugf_mhz = ugf_hz/1e6
  echo "dc_gain_db = $&dc_gain_db"
  echo "ugf_mhz = $&ugf_mhz"
else
  echo "the gain never fell through 0 dB, so no figure is printed"
end
.endc
.end
