* Open-loop gain and unity-gain frequency of an OTA, shared by ota1_open and ota2_open
* The deck places the OTA as xota on the nodes below and hangs its load on outp and outn.

vdd vdd 0 {vdd}
vcm_src vcm_src 0 {vcm}
rcm vcm_src vcm 10
ven en_src 0 {vdd}
ren en_src en 1k
ibias ibias 0 {5e-6 + 0}

* The loop is closed for DC only, through 1 Gohm from each output to the opposite input, and
* the test signal comes in through 1 F. The gain is taken between the OTA's own pins, so the
* feedback path does not enter it.
rfbp outp inn 1g
rfbn outn inp 1g
vinp_src inp_src 0 dc {vcm} ac 0.5
vinn_src inn_src 0 dc {vcm} ac 0.5 180
rsinp inp_src inp_ac 50
rsinn inn_src inn_ac 50
cinp inp_ac inp 1
cinn inn_ac inn 1

* Like every unity-feedback hookup of these OTAs, the DC loop also has a latched state with both
* outputs at the rail, which the solver finds on its own. The nodesets steer it to the working one.
.nodeset v(outp)={vcm} v(outn)={vcm} v(inp)={vcm} v(inn)={vcm}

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
