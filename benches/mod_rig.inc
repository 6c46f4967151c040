* Modulator rig shared by the mod, pd and sine benches: supply, references and the modulator.
* The deck drives inp_src, inn_src, clk_src and en_src, and includes the modulator's levels above the
* leaf cells (mod_levels.inc), or in the top-level bench nothing more (mod_drawn.inc).

* mod and pd run at reltol=1e-3, against 1e-4 for the other benches. This line comes after the
* configuration's options and overrides them. pd then takes 0.65 of its former CPU time, mod about
* 0.35 together with its 10 ns step limit, and the mod input estimate moves by under 1e-4 of full scale.
* trtol=15 takes the extracted core's run to 0.79 of its CPU at the default of 7. The estimate moved by
* at most 3.4e-4 of full scale at tt (-0.5, 0, +0.5), ss and ff, where trtol=30 moved it by 8.5e-4 at ss.
* No capacitor here holds 3e-11 C, so at reltol=1e-3 the charge floor chgtol sets the truncation
* error of each. chgtol=3e-14 (default 1e-14) takes nine mod runs to 0.82 of their CPU with ota2, rnet2
* and comp extracted; the estimate moved by at most 3.2e-4 of full scale at those nine points, where
* 1e-13 moved it by 6.6e-4.
.options reltol=1e-3 trtol=15 chgtol=3e-14

* KLU takes a mod run to 0.79 of its CPU time with Sparse 1.3, and no figure moves in the fifth digit at tt
* (-0.5, 0, +0.5), ss (+0.5) and ff (-0.5). It breaks .noise, which no deck on this rig runs.
.options klu

* Under the decks' 10 ns step limit a decision on a few microvolts can stall near the latch's balance
* point for tens of nanoseconds, because the truncation error does not see it. The DAC pulse is timed by
* the clock, so only a stall past the falling edge changes a bit. The bench's reading of q at that edge
* and the DAC driver's can then disagree, and the corrected input estimate is off by a whole count. vstep puts
* a breakpoint every 2 ns over the first 10 ns of each period, from 0.3 ns before each rising edge of
* the bench clock (first rising edge at 20 ns), which keeps the step there near 0.2 ns. It is step
* control only, outside the circuit.
vstep step 0 pwl(0 0 2n 0 4n 0 6n 0 8n 0 10n 0 195.3125n 0) r=0 td=19.7n
rstep step 0 1k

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
