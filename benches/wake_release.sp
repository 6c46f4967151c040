* hursd2 wake chain alone: rising clock edge on which ready is released after en, and ready in power-down

.param tclk=195.3125n
vdd vdd 0 {vdd}

* 5.12 MHz bench clock with 200 ps edges, rising at 50 ns and every period after
vclk clk 0 pulse(0 {vdd} 50n 0.2n 0.2n 97.4625n {tclk})

* en rises in the middle of the fourth clock low time and falls again after eleven periods
ven en 0 pwl(0 0 587n 0 587.2n {vdd} 2735n {vdd} 2735.2n 0)

xdut vdd 0 en clk rst rstb ready wake

* rst and rstb drive the reset switches of both networks, ready the decimator
cwrst rst 0 40f
cwrstb rstb 0 40f
cready ready 0 10f

.control
set num_threads=1
save v(vdd) v(clk) v(en) v(ready)
tran 10p 3.5u 0 1n

let half = 0.5*v(vdd)[0]
let supply = v(vdd)[0]

* first rising clock edge after en, and ready's rise
let first = -1
let release = -1
meas tran first when v(clk)=$&half rise=1 td=587.2n
meas tran release when v(ready)=$&half rise=1 td=587.2n

* ready must sit within 0.1 V of vss in power-down, before en and once it has fallen
let before = 1
let after = 1
meas tran before max v(ready) from=20n to=580n
meas tran after max v(ready) from=2785n to=3.5u
echo "ready in power-down: at most $&before V before en, $&after V after"

if first > 0 & release > 0 & before < 0.1 & after < 0.1
  let release_edge = 1 + (release - first)/195.3125e-9
  echo "release_edge = $&release_edge"
else
  echo "wake_release: ready did not rise after en, or left vss in power-down, so release_edge is not printed"
end
.endc
.end
