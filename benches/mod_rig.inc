* Modulator rig shared by the mod, pd and sine benches: supply, references and the modulator.
* The deck drives inp_src, inn_src, clk_src and en_src.

* mod and pd run at reltol=1e-3, against 1e-4 for the other benches. This line comes after the
* configuration's options and overrides them. pd then takes 0.65 of its former CPU time, mod about
* 0.35 together with its 10 ns step limit, and the mod input estimate moves by under 1e-4 of full scale.
* trtol=15 takes the extracted core's run to 0.79 of its CPU at the default of 7. The estimate moved by
* at most 3.4e-4 of full scale at tt (-0.5, 0, +0.5), ss and ff, where trtol=30 moved it by 8.5e-4 at ss.
.options reltol=1e-3 trtol=15

* KLU takes a mod run to 0.79 of its CPU time with Sparse 1.3, and no figure moves in the fifth digit at tt
* (-0.5, 0, +0.5), ss (+0.5) and ff (-0.5). It breaks .noise, which no deck on this rig runs.
.options klu

* Under the decks' 10 ns step limit a decision on a few microvolts can stall near the latch's balance
* point for tens of nanoseconds. The DAC pulse is timed by the clock, so only a stall past the falling
* edge changes a bit. The sine record, where such rare stalls add up, places breakpoints after each
* rising edge, which would cost the 256-clock density runs a fifth more CPU.

.include ../analog/integ1.spice
.include ../analog/integ2.spice
.include ../analog/mod2.spice

* supply and references
vdd vdd 0 {vdd}
vrefp_src vrefp_src 0 {vrefp}
vrefn_src vrefn_src 0 {vrefn}
vcm_src vcm_src 0 {vcm}
rrefp vrefp_src vrefp 10 $ reference buffer output
rrefn vrefn_src vrefn 10
rcm vcm_src vcm 10

* input source resistance
rsinp inp_src vinp 50
rsinn inn_src vinn 50

* clock source and pad
rsclk clk_src clk 50
cpclk clk 0 50f $ pad and wire

rsen en_src en 200
xdut vdd 0 vinp vinn vrefp vrefn vcm clk en q ready mod2
cq q 0 10f $ decimator input and wire
cready ready 0 10f
