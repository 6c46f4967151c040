# Design notes

Each design failure met while building hursd2 is kept here with its cause and its fix. Figures name the run that made
them and whether they come from the schematic, an extracted layout or the model.

## DAC reference switches

The first vrefp switch of DAC1 was a regular pfet_01v8 (w=120, l=0.15). Its on-resistance at 10 uA was 402 ohm at
ss, 1.7 V, -40 C (schematic, a single-switch DC sweep), four times the 100 ohm that 0.25 % of Ru/2 allows. The
switch has only 1.1 V of gate drive from vrefp, and the regular device's threshold is close to 0.7 V when cold. We
moved to pfet_01v8_lvt at its minimum length of 0.35 um (w=120, nf=24), which gives 84 ohm at ss, 71 ohm at tt and
66 ohm at ff in the same sweep. The vrefn switch is nfet_01v8_lvt (w=12, nf=4) at about 70 ohm.

## Bias start-up stalled at ss

The first bias cut started by joining bp to bn. At ss, -40 C that puts a regular PMOS diode and an NMOS diode in
series across the supply, which needs about 1.95 V, and it also shorts the core loop, so the sense device never
cleared the start-up latch. `bias_start` at ss (schematic) read 0.33 uA of bias with the start-up stuck on and an
error of 68 %. The start-up now pulls bp down to vss through two long NMOS devices gated by the latch and en, which
leaves the core loop intact, and the core mirror moved to pfet_01v8_lvt for headroom. The same first cut gave
4.34 uA outputs, so R was set to 25.81 kohm for 5.0 uA. After the fix `bias_start` reads 0.015 % at tt, 0.0041 % at
ss and 0.021 % at ff (schematic, `signoff sim signoff/hursd2.toml bias_start`). A later rerun of the committed
circuit of a180eb7 with the same command read 0.0040 % at tt and 0.00053 % at ss, so those two figures did not come
from the circuit as committed.

## OTA latch at wake

With the integrator in reset the OTA inputs follow its outputs, so the OTA has a second stable state with both
outputs at the rail and the input pair cut off. The first OTA1 cut fell into it at wake at ss (outputs at 1.62 V,
schematic, an integrator deck with reset held). In power-down the second-stage gates are now parked at vcm with the
NMOS sources opened, and the output current sources have their own fast bias line, which turns on only after the
first stage. Late output sources had let the CMFB wind up, and the recovery then overshot into the latch. The same
state is why the `offset1` operating point was wrong: the solver picked the latched state in unity feedback, so the
bench starts in power-down and wakes the OTA in a transient.

## OTA output common mode and gain

The first OTA1 cut had its output common mode 41 mV off at ss because of channel-length modulation in the tail at
L = 0.5. The fixed tail and the CMFB tail moved to L = 1, which gives +7, +21 and -3 mV at ss, tt and ff. The
CMFB-controlled part stays at L = 0.5, since at L = 1 the common-mode margin fell to 54 degrees at ff. An input pair
at L = 0.5 also left the first-stage gain too low, so the output device's flicker noise showed in the input noise.
L = 1 fixed it. The first-stage loads had only 47 mV of saturation margin at ff until they were widened to W = 20,
which gives 140 mV.

## Power-down leakage of the logic

With every regular PMOS of the comparator, DAC driver, clock buffer and wake logic at L = 0.15, those four blocks
drew 3.1 uA with en low at ff, 1.9 V, 85 C (schematic, a block deck with the clock running), because a short
regular PMOS leaks about 37 nA per um there. Moving them to L = 0.18 (with 1.2 times the width in the DAC driver)
brought the four blocks to about 30 nA. The comparator's tail-limit node also sat at 0.29 V in power-down, since a
PMOS can't pass a low level, so it got an NMOS that parks it at vss. `pd` at ff now reads 0.031 uA for the whole
modulator (schematic, `signoff sim signoff/hursd2.toml pd --corner ff`), against 2.9 uA before these fixes.

## Reference switch timing against its threshold

The PMOS reference switches turn on at a gate voltage that moves from 0.52 V (ss) to 0.95 V (ff), since they see
only vrefp at their source. Slow edges on dpb and dnb turned that spread into about 80 ps of pulse-width error.
Faster edges on those nets (0.6 pF of switch gates) and drivers centred over the corners brought the worst
`edge_skew_ns` to 0.023 ns at ff (schematic, the `dacdrv` testbench at tt, ss and ff).

## Timestep failure at the first clock edge

The DAC driver deck stopped with "timestep too small" at the first clock fall whenever the step limit was 20 ps,
with either integration method, because one step lands a rounding step short of a corner of the clock PWL. The
deck then limited the step to 50 ps, which keeps edge times within about 2 ps. A `meas ... when` result keeps
about seven significant digits, 10 ps at 10 us, so widths are measured with trig and targ instead.

That deck took 249 to 269 s of CPU a corner. It now runs 8 periods from 0.8 us with a 1 ns step limit and the
simulator's truncation-error control, and a 1 MHz sine on the comparator so that both pulse types occur in the
shorter run. It takes about 60 s a corner, and `edge_skew_ns` and `duty_skew_ns` moved by less than 0.6 ps at tt,
ss and ff (schematic, the old and new decks run side by side on one machine). A first cut of the new deck stored
the pulse-phase tests in vectors with `let`, and every period then counted as both phases, so the tests stay inline
in the `if` lines.

## DAC pulse longer than the switch gate pulse

After a reference switch opens, the DAC node still holds the reference on its capacitance and keeps driving current
into the summing node until the vcm switch pulls it back. From the rnet1 node voltages in a DAC driver deck, the
charge pulse was longer than the gate pulse by 0.23 and 0.58 ns at tt and by 0.41 and 1.36 ns at ss (returning
from vrefn and from vrefp), about 0.9 % of DAC gain at ss against the 0.5 % budget. Most of it was the first vcm
switches (regular devices, w = 2 and 4), whose PMOS has almost no drive at 0.7 V when cold. They are now
nfet_01v8_lvt and pfet_01v8_lvt (w = 8), which cuts their resistance about fourfold. The break-before-make gap
before dz closes (0.2 to 0.38 ns) remains. The charge pulse then got its testbench figure, described next.

## DAC charge pulse and the vcm phase

The `dac_charge` row holds the charge of each DAC1 pulse, divided by its settled current, within 0.25 ns of the
clock low time. The first driver missed it at every corner, by 0.75 / 0.37 ns at tt, 0.85 / 0.50 ns at ss and
0.68 / 0.30 ns at ff (returns from vrefp / vrefn, schematic, `signoff sim signoff/hursd2.toml dacdrv`). dz rose only
after dp and dn had both fallen, three gates after the reference switches opened, so the DAC node floated at the
reference for about 0.3 ns while R_dac1 carried full current. The gate edge of the opening switch also kicked the
floating node past the reference (dacn reached 1.50 V at tt), which roughly doubled the current in that gap.

dz and dzb now come from the twin outputs of both pulse paths, so the vcm switches close in step with the reference
switch gates and absorb the kick. At the start of the pulse dz still falls straight from clk, 0.12 to 0.18 ns ahead
of the reference switch thresholds, and that gap costs nothing because the node sits at vcm. dzb has a gate of its
own, because an NMOS vcm switch turns on late for a node coming back from vrefp and the PMOS turns on late for one
coming back from vrefn. The dz pull-up is 18 um wide so that the return from vrefn lines up with the switch
threshold. Three attempts are recorded below (charge width less the clock low time in ns, vrefp / vrefn return,
schematic).

| Attempt | Change | tt | ss | ff |
|---|---|---|---|---|
| 1 | vcm hold as a NAND3 on the twins, dzb an inverter behind dz | 0.152 / -0.025 | 0.260 / 0.050 | 0.078 / 0.057 |
| 2 | dzb from its own NAND3 | -0.092 / 0.132 | 0.121 / 0.199 | 0.105 / -0.107 |
| 3 | dz pull-up from 12 to 18 um, twin wire estimates 4.5 fF | 0.022 / 0.012 | 0.091 / 0.098 | -0.024 / -0.023 |

`pd` at ff read 0.040 uA after the change, against 0.031 uA before. The corrected input estimate shows the effect
on the loop. Before, it put the DAC gain error at -0.54 % at tt and -0.69 % at ss. After, `make corners` reads the
estimate within 1.8e-4 of full scale at tt and 6.5e-4 at ss for inputs of +-0.5.

On the extracted rnet1 the bench first read -0.86 ns at ff. That was trapezoidal ringing in the currents of the
sources that hold the summing nodes, which `meas integ` summed. With gear integration the extracted core reads
0.027 ns at ff and 0.069 ns at tt. The first measured period, right after the integrator resets release, rang the
same way and is left out of the charge figure.

## Bench faults at the crossings

At ff, 1.9 V, -40 C every point of the DAC driver bench's threshold sweeps needed gmin stepping, and with 2 mV steps
the run passed 10 minutes. The sweeps then took 10 mV steps, which moved the thresholds by 0.1 mV at tt. The
comparator bench was tried at a 1 ns and a 300 ps step limit to save run time. At ff, 1.9 V, -40 C with high
passives both took one 1 mV input the wrong way, and the bench printed no figure, so it stayed at 100 ps (about
100 s of CPU a run). Both benches have since changed, as described in the next section.

## Comparator and DAC driver bench run time

The comparator bench took about 100 s of CPU a run and the DAC driver bench 27 to 31 s, except 227 s at
ff_cold_slowrc, where every point of its two threshold sweeps needed gmin stepping. The comparator bench now takes
38 to 42 s and the DAC driver bench 18 to 20 s at every corner. The seven runs that CI makes of each went from 705 s
to 285 s (comparator) and from 403 s to 133 s (DAC driver), about 2.1 mod-units less in all. The times are per run,
from the run folders of `signoff sim signoff/hursd2.toml BENCH --corner tt` (then ss and ff) and `signoff sim
signoff/crossing.toml BENCH --corner ss_cold_fastrc` (then ff_cold_slowrc), two runs at a time on a shared machine.
A `--corner tt` command also runs the bench at 1.7 V and 85 C, so it holds two runs. Timed as a whole with
`/usr/bin/time`, the tt command of the comparator bench took 198.9 s before and 82.7 s after, and that of the DAC
driver bench 58.8 s and 39.0 s. Every figure here comes from these runs, with rnet1 from its extracted layout and
the other blocks from their schematics.

### Comparator bench

While the latch regenerates, its differential signal starts at a few microvolts, far below anything the truncation
error control weighs, so the step there follows the common-mode discharge and can grow past the regeneration time
constant. A trapezoidal or backward Euler step longer than one or two time constants inverts a growing mode, and
the decision can then flip. This fits the wrong decisions at 300 ps and 1 ns at ff_cold_slowrc. The 100 ps limit
held, but it applied to the whole run, and most of each period is flat.

| Attempt | Change | CPU at ff_cold_slowrc | Result at ff_cold_slowrc |
|---|---|---|---|
| 1 | gear integration, 1 ns limit | 31.8 s | five inputs from 100 uV down decided wrongly, `resolve_uv` 1000 |
| 2 | 1 ns limit, breakpoints every 100 ps for 10 ns from each measured rising edge | 37.3 s | the last settling period decided -1 mV as positive, so q did not toggle in the first measured period and no figure was printed |
| 3 | as 2, with the breakpoints in every period from the first | 41.3 s | every decision right, every figure met |

The breakpoints come from vstep, a PWL source outside the circuit that repeats every clock period. After each
breakpoint ngspice cuts the step to a tenth of the spacing, so the steps stay under 50 ps for the first 10 ns from
0.3 ns before every rising clock edge, and the rest of the period runs at up to 1 ns. The slowest decision, 1 uV
at ss, brings q to half supply 6.4 ns after the clock edge, well inside the window. The spacing was checked at
ff_cold_slowrc and at ff (`decision_ns` / `kickback_mv`).

| Spacing | CPU, ff_cold_slowrc | ff_cold_slowrc | ff | ff, 1.7 V, 85 C |
|---|---|---|---|---|
| none, 100 ps limit | 100.3 s | 2.323 / 0.793 | 1.815 / 1.191 | 2.137 / 1.089 |
| 200 ps | 35.2 s | 2.339 / 0.857 | | |
| 100 ps | 41.3 s | 2.346 / 0.893 | 1.843 / 1.346 | 2.162 / 1.209 |
| 50 ps | 57.5 s | 2.350 / 0.894 | 1.846 / 1.355 | 2.164 / 1.210 |

We took 100 ps. Against 50 ps the decision time agrees within 5 ps, and the kickback within 1 uV except at ff,
where it reads 9 uV (0.7 %) lower. The kickback figure rose by up to 0.16 mV against the old deck, because the kick
at the rising edge peaks within about 2 ns and the old 100 ps steps did not resolve its top. The decision time
rose by 13 to 27 ps. The figures at every corner, old deck / new deck:

| Corner | CPU s | `decision_ns` | `kickback_mv` | `resolve_uv` |
|---|---|---|---|---|
| tt | 97.5 / 40.9 | 2.467 / 2.488 | 0.929 / 1.021 | 1 / 1 |
| tt, 1.7 V, 85 C | 99.3 / 39.7 | 2.567 / 2.589 | 0.939 / 1.019 | 1 / 1 |
| ss | 99.7 / 40.5 | 3.928 / 3.942 | 0.492 / 0.509 | 1 / 1 |
| ss, 1.7 V, 85 C | 98.8 / 38.3 | 3.071 / 3.091 | 0.784 / 0.824 | 1 / 1 |
| ff | 103.7 / 42.2 | 1.815 / 1.843 | 1.191 / 1.346 | 1 / 1 |
| ff, 1.7 V, 85 C | 103.1 / 41.9 | 2.137 / 2.162 | 1.089 / 1.209 | 1 / 1 |
| ss_cold_fastrc | 102.2 / 40.0 | 3.734 / 3.747 | 0.621 / 0.638 | 1 / 1 |
| ff_cold_slowrc | 100.3 / 41.6 | 2.323 / 2.346 | 0.793 / 0.893 | 1 / 1 |

The search's own test of each decision could never fail. It was written as `let right = qlate > half`, and on a
`let` line ngspice takes `>` and `<` as redirections, so `right` got the value of q and was never zero (each run
folder held empty files named `half` and `-0.5`). The tests now use `gt` and `lt`. In a copy of the deck with the
10 uV inputs given the opposite signs, the old test still printed `resolve_uv = 1` at ss_cold_fastrc and the new
one prints 100. Every decision in the runs of both tables above, old and new, went the way of its input, read
from the q values in their logs, so the old figures of 1 uV stand.

### DAC driver bench

The thresholds came from two DC sweeps of the whole deck, 201 points each. Each replica gate now ramps from off to
fully on in 0.3 us, holds for 0.1 us and ramps back, all before the measured periods start at 0.8 us, in the same
transient. The threshold is the mean of the gate voltages at half current on the way up and on the way down, which
cancels the lag of the leg's own capacitance. A first cut ramped over 0.2 to 2.2 us, at about a third of the rate.
At ff_cold_slowrc it took 20.0 s, its thresholds were within 0.1 mV of the sweeps' (the two crossings differed by
3.6 mV for the nmos switch), and `duty_skew_ns` moved by 0.5 ps, since the ramp corners fell inside the measured
periods. The ramps were then moved ahead of them. Old deck / new deck:

| Corner | CPU s | nmos threshold, V | pmos threshold, V | `edge_skew_ns` | `duty_skew_ns` | `charge_skew_ns` |
|---|---|---|---|---|---|---|
| tt | 30.0 / 18.5 | 0.8865 / 0.8868 | 0.7508 / 0.7505 | 0.0122 / 0.0121 | 0.0021 / 0.0024 | 0.0693 / 0.0692 |
| tt, 1.7 V, 85 C | 26.7 / 18.4 | 0.8276 / 0.8278 | 0.8837 / 0.8832 | 0.0395 / 0.0396 | 0.0037 / 0.0030 | 0.1233 / 0.1234 |
| ss | 31.0 / 20.0 | 0.9938 / 0.9942 | 0.5224 / 0.5220 | 0.0236 / 0.0232 | 0.0058 / 0.0066 | 0.1694 / 0.1677 |
| ss, 1.7 V, 85 C | 26.8 / 18.3 | 0.8715 / 0.8718 | 0.7848 / 0.7842 | 0.0243 / 0.0237 | 0.0077 / 0.0076 | 0.1645 / 0.1653 |
| ff | 29.8 / 18.2 | 0.7790 / 0.7791 | 0.9498 / 0.9495 | 0.0204 / 0.0205 | 0.0049 / 0.0048 | 0.0269 / 0.0270 |
| ff, 1.7 V, 85 C | 27.7 / 17.7 | 0.7789 / 0.7790 | 0.9815 / 0.9812 | 0.0550 / 0.0554 | 0.0014 / 0.0010 | 0.0954 / 0.0953 |
| ss_cold_fastrc | 30.8 / 20.1 | 1.0037 / 1.0040 | 0.5089 / 0.5087 | 0.0224 / 0.0220 | 0.0053 / 0.0056 | 0.1579 / 0.1580 |
| ff_cold_slowrc | 227.1 / 20.0 | 0.9021 / 0.9024 | 0.7069 / 0.7064 | 0.0133 / 0.0135 | 0.0093 / 0.0096 | 0.0140 / 0.0140 |

The thresholds moved by at most 0.5 mV and the three figures by at most 1.6 ps. The clock low-time figure does not
depend on the thresholds at all and moved by up to 0.8 ps, which is the spread that a different step history
gives to these edge times.

## Modulator run time

A tt `mod` run of a180eb7 took 323 s of CPU on this machine (`signoff sim signoff/hursd2.toml mod --corner tt
--at vin_fs=0.5`, timed as a whole process), which is the mod-unit that the CI budget counts in. The run now enters
power-down 2 us after the first wake and wakes again 1.46 us later, where it spent 3 us in each, and the measured
wake falls exactly 13 clock periods earlier, so the clock phase at the wake is unchanged. The deck sets reltol to 1e-3 and
limits the step to 10 ns. Side by side with the old deck it took 0.34 of the old run's CPU time on the schematic.
The corrected input estimate moved by at most 6.8e-5 of full scale at tt (-0.5, 0, +0.5), ss and ff, and the wake
and active power by less than their resolution. A reltol of 2e-3 moved the estimate by 3.1e-4 and was not taken,
gear integration was slower, and a 20 ns step limit or a looser vntol and abstol gained nothing.

On the extracted core the same deck took 1.6 times the CPU of the schematic, 0.58 of a mod-unit. The rig now also
sets trtol=15, which took the extracted run to 0.79 of that. Against the run at the default trtol the corrected
estimate moved by at most 3.4e-4 of full scale at tt (-0.5, 0, +0.5), ss and ff (+0.5), and wake_us by one clock
period at tt and +0.5, which is its resolution. trtol=30 moved the estimate by 8.5e-4 at ss, and reltol=2e-3 with
trtol=15 by the same, so neither was taken. Side by side on one machine, pinned to one CPU, the final tt run at
+0.5 took 181.5 s and a180eb7's 371.9 s, a ratio of 0.488.

The plain count moved by one count (0.0078) in some of these runs, in either direction, while the estimate moved by
under 1e-5. The count depends on the loop's state when the window opens, which is why speed-ups are judged on the
estimate.

Copies of the deck run with plain ngspice read a bias of 2.61 uA and 0.5715 mW, against 2.42 uA and 0.517 mW
through `signoff sim`, because signoff selects the kit's compatibility mode ("hs a"). Experiments go through
`signoff sim` only.

## The drawn core

The first layout test cell placed each row of devices from its diffusion, so one row's gate tracks landed on the next
row's terminal tracks and LVS found every net shorted. Each row is now placed from the bottom of its own track
band, and the next row starts above the top of that band.

The kit notes say that Magic extracts a res_high_po of width 1 um with l as the drawn body plus 0.16 um. With
the body drawn 0.16 um short, Magic reported l = 9.84 for a 10 um resistor, because the contact slots end at the
body's edge and Magic measures between them. The bodies are now drawn at the netlist's l, and every extracted l
equals the schematic's (`signoff extract signoff/core.toml rnet1` and `ota1`).

The open-loop bench of the core first found the OTA's latched state through its 1 Gohm DC feedback (outputs at
1.78 V, a gain of -115 dB). Nodesets at vcm start it in the right state.

Magic extracts each finger as a device of its own (166 devices in ota1 against 48 in the schematic, 90 against 26
in rnet1), with about 450 coupling capacitors. A tt `mod` run on the extracted core took 1.6 times the CPU of the
schematic run beside it. The wiring also costs phase margin. About 500 fF on each of rnet1's summing and output
nodes and 220 fF on ota1's outputs take OTA1's common-mode margin at ff from 71.3 deg (schematic without wire
estimates) to 62.2 deg (extracted), and the differential margin from 81.4 to 73.0 deg (`pm1`, `signoff sim`).

OTA1's two halves were first wired through one channel of met3 columns on the cell's left, with the rows started
from a common left edge, so the p and n nets had different track lengths and neighbours. Every row is now centred
on the input pair's axis, the shared nets run in a channel on that axis, and each half's o1, degen, zero and out
columns sit at mirrored places outside it, drawn over the same span. The n-side capacitors have their tabs
mirrored too. In the extracted netlist at tt the two nets of each pair now differ by 0.2 to 3.4 fF of total
capacitance, against 1.2 to 8.4 fF before, and ota1 shrank from 43,739 to 31,645 um2 because the channel now
sits over the rows (`signoff run signoff/core.toml`). What is left on o1 is coupling to tail inside the input
pair, where the outermost o1p drains sit next to the tail dummies.

Figures that moved between the CI runs of 9d69a64 and 25985d1 on this machine, where the mirrored layout, the
bench clock written to a femtosecond and KLU on the modulator rig came in together:

| Figure | 9d69a64 | 25985d1 |
|---|---|---|
| Density error, worst corner | 0.0078 (ss, +0.5) | 0 |
| Model against transistors, density gap | 0.0156 (ff, 0) | 0.0078 |
| OTA1 phase margin at ff, differential / common mode | 72.99 / 62.18 deg | 75.37 / 61.16 deg |
| OTA1 offset, 3 sigma of 50 samples | -2.46 mV | -2.80 mV |
| Model SNDR at tt / ss / ff | 78.5 / 78.0 / 78.3 dB | 77.8 / 78.4 / 77.4 dB |
| Model dynamic range at tt | 85.4 dB | 85.0 dB |

The model's block decks see only the layout of these three changes, so the SNDR moves come from the extracted
OTA1 and were not traced further. The offset samples are dealt again because the extracted devices come in a new
order. The density rows moved by one count, which is the clock and solver moving the loop's state when the window
opens (see the modulator run time notes).

## Noise listing with nan entries

At ff, 1.9 V, -40 C with high passives, ngspice printed nan for the channel noise (`.id`) of OTA1's foot switches
xm8p and xm8n, which sit fully on at a few mV of drain voltage. Their device totals and the bench's total stayed
finite and added up. The noise-share script first failed the run on the nan. It now fails on a non-finite device
total or total only, and names a nan sub-entry in its log, since the device total then lacks that part. The
switches are 25 ohm in the second stage's sources, so their channel noise is far below the input pair's.

## Decimator benches

The self-checking bench (verif/sinc3_tb.sv) keeps the bits the decimator has taken, one at each falling edge while
ready is high, and compares every word with the sum of the last 382 of them under the sinc3 weights. Bits before
ready count as zero, because the decimator starts from cleared integrators, so the first two words are compared
too. dout, valid and first_valid are read on the rising edge, half a period after they change. valid must be high
exactly when a multiple of 128 bits has been taken since ready, and first_valid from the 384th bit on.

The full-scale windows come from the bench rather than the model, because a second-order loop at an input of ±1
only approaches all ones. Those words must read exactly ±2^21. DC words up to 0.75 of full scale must also lie
within 0.05 of the input, which catches a stuck or inverted stream from the model that the reference would simply
follow. Verilator starts every register at a random value (fixed seed), so the bench applies reset as an edge.

The planted logic fault clocks the decimator on the rising edge (case R4 of the design review). ready also changes
just after that edge, so the faulty decimator takes the same bits half a period later and its words come one clock
late. The bench then sees a missing strobe at each multiple of 128 bits, a strobe one bit late, and a word that no
longer matches the reference.

The reset test (verif/reset_tb.sv, in Icarus) holds rst_n low with ready and q unknown, first with the clock
unknown and then toggling through x, and checks all 25 output bits at each step. A clean start with five words of
a pseudo-random stream follows, checked at every edge. unknown_bits counts the output bits that were ever x or z. A
start that gives fewer than four words or no first_valid prints no figure, so the row fails.

## Model: clock time in the integration

The first model runs drifted from the discrete-time loop by 0.7 % of a DAC step a half period. Verilator 5.046
floors `$realtime` to the time unit when it sits inside a product (`$realtime * 1e-9` gave 97 and 98 ns for a half
period of 97.65625 ns), while the same call on its own line is exact. The model now runs on a 1 fs time unit and
takes each span as a whole number of femtoseconds from `$time`, so spans stay exact over any record length.

## Model: technique check in double precision

With the clock fixed, the model's states still parted from the discrete-time loop by about 1.6e-8 of full scale
after 10,000 clocks against the 1e-9 of the check. The cause is rounding. The input and DAC currents are rounded
differently in each path, so the first state gains a bias of about 1e-16 of full scale a clock, and the second
state integrates it into a quadratic drift. Small inputs were worse at first, because the input side was formed as
vcm + u/2 and lost its low bits to 0.7 V. The model now works in offsets from vcm (exact by Sterbenz's lemma), runs
one Heun step per event span when both OTAs are ideal, and keeps a compensated sum of each state. What is left is
the double-precision limit, so the check counts the state error from the start of each 1,000-clock segment, where
it reads 6.4e-11 to 1.4e-10, and prints the drift over the whole record beside it. The reference loop runs in exact
integers, so a tie at the comparator is an exact zero (0.0137, 0.4321 and -0.618 are whole numbers of 1/20000 of
full scale, and the loop returns to zero 24 to 40 times in 10,000 clocks). Both loops resolve a tie as the model
did, and every other bit agrees.

## Model: OTA error sweeps

The OTA error was first taken from a DC sweep of the open-loop OTA. In the kit's compatibility mode ("hs a") every
point of that sweep failed Newton iteration and fell back to gmin stepping and a pseudo-transient operating point,
about 4,500 iterations a point and minutes a sweep. A unity-gain loop through resistors converged no better, rang at
ss where the output stage runs short of current, and an AC analysis after it found the OTA's latched operating point
at ss. The deck now drives the OTA in a unity-gain loop of 1 Mohm with 5 pF across each resistor, in a slow
transient up and down its output range at each of five output currents, and the model takes the mean of the two
ramps as the static error and their difference over the ramp slope as the unity-gain frequency. No AC analysis is
left in that deck, and each OTA takes 2 to 7 s a corner.

The ramps show a real limit. At ss OTA2 can't sink or source 20 uA on top of its load, and its output stays near
one rail at that current. The table keeps that row as measured, and the model's output then clips there.

## Model: amplitude sweep

The dynamic range is taken from the noise-limited points of the sweep (at or below -20 dBFS), which must agree
within 3 dB. With 8,192-clock records their SNDR less amplitude spread over 3.9 dB at tt, because too few bins carry
the noise. The sweep now uses 16,384-clock records, where the spread is about 2 dB, and a level whose tone can't be
found in the noise is left out and said so.

## Transistor modulator on a sine

`make sine` on commit 9d69a64 ran the transistor modulator at tt with a -6 dBFS sine over 8,192 clocks and read
34.6 dB SNDR, with a white in-band floor near -50 dBFS a bin, against 79.9 dB for the model on the same record.
The fault was in the bench clock. scripts/clockgen.py wrote each edge time with six significant digits, which is
1 ns of resolution beyond 1 ms, so in the later part of the record the two points of each 200 ps edge fell on the
same time or 1 ns apart, and every edge moved by up to 0.5 ns in a pattern set by the rounding. The short CI
clock (64 us, 10 ps resolution) hid it. The generator now writes twelve digits, and a test checks the rise time
and the jitter of the last 2,000 edges of a long record.

With the mended clock (a run on the tree of 2b69909 with the clock fix, before the layout and rig changes of the
same commit as this note), the transistors read 77.4 dB and the quiet model 78.5 dB. The transistor record's
in-band noise is 4.9 dB above the quiet model's and its second and third harmonics are 2 to 4 dB below the
model's, near the floor. Four comparator decisions in that record took 5 to 35 ns, none of them as long as the
half period, against about 2.2 ns for a typical one. They stall near the latch's balance point while the step
grows to the 10 ns limit, because the truncation error does not see a decision of a few microvolts. The DAC pulse
is timed by the clock, so a late decision changes nothing until it reaches the falling edge, where q is read. The
sine deck now places breakpoints every 2 ns over the first 10 ns of each period, and `make sine` was rerun on the
final layout, whose record is doc/sine_compare.md.

That run (started on 76d24a8, whose sine netlist is the same as 25985d1's, where the record names it) took 3521 s
of CPU. Its slowest decision took 2.9 ns, the SNDR read 77.6 dB against 78.5 dB for the quiet model, and the
in-band noise -85.8 dBFS against -88.1 dBFS. Both harmonics show in the model, but 4.5 dB (second) and 3.5 dB
(third) below the transistors' -85.7 and -89.0 dBc. The SNDR gap is inside the 3 dB allowed and no harmonic is
missing, but the cause of the harmonics' gap has not been traced.

## CI run time with the model

The pinned CI run of 9d69a64 took 4509 s of CPU, 12.1 mod-units. The nine agreement runs take 180 s each, 21 s of
it in the block decks, and the flow 256 s. A lighter floorplan for the flow (40 % utilisation, density 0.6, placement
neither timing- nor routability-driven) took it to 176 s with 8.665 ns of setup and 0.175 ns of hold slack and
26,876 um2 of core, but came after the timed run and was not taken.

The modulator rig now selects KLU in place of Sparse 1.3. Side by side, each run pinned to its own CPU, a mod run
took 0.78 to 0.80 of its CPU time (111.4 s against 140.0 s at tt and +0.5), and every figure that mod prints
agreed to five digits at tt (-0.5, 0, +0.5), ss (+0.5) and ff (-0.5). The comparator, DAC driver and bias
start-up benches gained 7 to 16 % from KLU and were left on Sparse, because the comparator bench's small decisions
are sensitive to any change in the step history. Switching off timing- and routability-driven placement in the
flow gave nothing: 206 s of CPU against 193 s for the stock settings, run one after the other on this machine.

The same breakpoints in the modulator rig took a mod run to 1.17 to 1.27 of its CPU time with KLU alone, side by
side at tt (0), ss (+0.5) and ff (-0.5), and moved the corrected estimate by at most 1.3e-4 of full scale. A 1 ns
step limit over the whole run took 2.3 times the CPU, and 1 ns breakpoints 1.30 times. With them in the rig the
pinned CI run of 76d24a8 took 3715 s of CPU against 301.3 s for a180eb7's tt mod run side by side, 12.3
mod-units, so KLU's gain was spent. The breakpoints now stay in the sine deck only. In the 256-clock density
windows a stall shows only when it reaches the falling edge, which one run of the tt mod at input 0 on the
mirrored layout did (one count, 0.0078, before the clock file and solver changed), against a 0.02 limit.

The pinned CI run of 25985d1, without the breakpoints in the rig, took 1738 s of wall time and 3361 s of CPU,
against 306.3 and 306.9 s for a180eb7's tt mod run side by side on a third CPU, 10.96 mod-units. The same
machine ran that reference in 371.9 s beside the CI run of 9d69a64 and in 301 s beside that of 76d24a8, so a
run time means something only as a ratio to a reference run beside it.

## One transistor record for density and agreement

The agreement bench ran a transient of its own, with one wake at 0.1 us, beside the nine density runs that wake a
second time at 3.56 us after a power-down. `mod` is now a command bench (model/run.py) that runs benches/mod.sp,
prints what scripts/mod_figures.py prints, and then runs the model with this corner's block parameters from the
same wake over the same 256 clocks, so `density_gap` comes from the density record itself.

Side by side with the `mod` and `agree` benches of d5ce163 (`signoff sim signoff/hursd2.toml mod --corner
tt,ss,ff --at vin_fs=-0.5,0,0.5` on both trees, then `agree` on the older one), every figure that the old `mod`
printed came out the same to the printed digit at all nine points. The density gap moved by one count (0.0078) at
eight points. At tt and -0.5 it rose from 0 to 0.0078, and at the other seven it fell from 0.0078 to 0. The old
bench compared the model against a different transistor record, which woke once from the operating point, and
its transistor densities differed by one count from those of the density runs at five of the nine points (for
example 0.0078 against 0 at tt and input 0). A 256-clock count moves by one count with the loop's state when the
window opens (see the modulator run time notes), so a one-count change in the gap is that window term, not a change
in the model or the circuit. The model itself is bit for bit the same as before the changes below.

Counted from their run folders (schematic except ota1 and rnet1, two runs at a time on a shared machine), the nine
old `mod` runs took 1577 s and the nine `agree` runs 1700 s, and the nine new `mod` runs 1697 s.

The same record gives the corrected input estimate less the input as a signed figure, `dc_error`, held within
2.5e-3 of full scale. Those nine runs read -6.4e-4 (ss, +0.5) to +5.2e-4 (ss, -0.5), the sign of a DAC gain
slightly low at ss.

## Model build

`make model-bench` failed on a fresh clone, because Verilator's -Mdir creates only the last folder of its path and
nothing had made build/model yet. In CI the technique check ran first and made it. Each build rule now makes its
own folder, and `make test` builds the model bench into an empty folder (`make model-fresh`) before anything else
uses it.

The model was built with Verilator's warnings off. With them on, `ready` was driven by two processes (the
power-down and rising-edge blocks), and the delays computed from parameters were flagged as possibly zero. The
power-down and rising edge are now one process, which drives q and ready alone, a line read loop compares with zero,
and the bench's peaks are set in statements. The delay warnings stay waived beside each delay, because the delays
come from the parameters and are zero in the technique check's ideal loop. The build now uses Verilator's default
warnings, which stop it. The technique check, an 8,192-clock sine and a DC window with the ideal parameters, and a
16,384-clock sine with noise and a DC window with tt parameters from a block run, gave the same bits and swings
as the model before the change.

## OTA2 drawn

OTA2 is drawn by OTA1's drawing function with a table of each cell's sizes, so both keep the same placement,
common-centroid input pair and mirrored halves. Some of OTA2's devices could not follow OTA1's interdigitated
patterns at their first finger counts: the output sources had nine 5 um fingers, and an odd count can't share
drains in the A BB A pattern, while the loads had one finger each and the CMFB pair and second stage two. Each was
split into more fingers at the same W and L, with its junction areas worked out again. OTA1's GDS is unchanged
(an XOR of every layer and label against the GDS of the previous script was empty).

On the extracted cell at tt the open-loop bench first found the latched state through its 1 Gohm DC loop (both
outputs at 1.8 V, a gain of -111 dB, no unity-gain frequency). Nodesets on OTA1's inputs and outputs were not
enough for it. Nodesets on o1p, o1n (0.67 V) and tail (1.17 V) in OTA2's deck alone fixed it, so OTA1's figures
did not move.

With all of C2 (7.3 pF) and 80 fF of comparator input and wire on each output, the open-loop unity-gain frequency
is 11.6 to 11.9 MHz extracted (12.5 to 12.8 MHz on the schematic), below the 15 MHz that the plan targets in the
integrator. In the integrator C2 sits in series with the summing node, and there `pm2` prints 15.3 to 26.2 MHz.
The cell row asks for 10.24 MHz, two clock rates, which keeps the output time constant at a sixth of the RZ pulse.

Against the schematic with wire estimates, the extracted OTA2 takes up to 6.5 deg off the common-mode margin (ff,
76.6 to 70.0 deg) and 2.8 deg off the differential one (ss, 81.0 to 78.2 deg) (`signoff sim signoff/hursd2.toml
pm2 --corner tt,ss,ff`), and the model's SNDR at tt moved from 77.8 to 78.0 dB. The p and n nets of each pair
differ by 0.1 to 0.8 fF, except o1 (3.9 fF) and foot (2.7 fF), where, as in OTA1, o1 couples to tail inside the
input pair.

## rnet2 drawn

rnet2 is drawn by the same function as rnet1, with 30.1 um capacitor units and one DAC unit a side, so its
reference switches have half of rnet1's fingers. The resistor units run dp, inn, inp, dn between dummies. Each
side's R2 sits the same distance from its R_dac2 but in opposite directions, so a linear gradient moves the two
sides' ratios oppositely and the differential DAC gain cancels it to first order. rnet1's GDS is unchanged (empty
XOR of every layer and label). The extracted R2 reads 80.39 kohm against 80.01 kohm for a single strip, since each
unit is two strips in series with an extra pair of heads, and R_dac2 is split the same way, so the ratio stays at
1. The model's C2 rises from 7.30 to 7.62 pF with the wiring (C1 reads 8.87 pF against 8.5 pF), which lowers the
second integrator's gain by about 5 % and `pm2`'s differential margin at ff by about 3 deg.

The reference wiring was checked once with a resistive extraction of rnet2 (a configuration copy with parasitics
set to rc, not committed, since the project extracts capacitance only). The 2 um met2 reference tracks add under
0.4 ohm, and the metal from each switch to its resistor head 11 to 13 ohm (8.2 ohm in rnet1), mostly the single via
under each head and the met3 column. The worst path is then about 182 ohm against the 200 ohm budget. That
extraction also put about 100 ohm at each diffusion contact column of the switches, which no simulation of the
project sees. If it is real, the n-side reference switches of both networks exceed their share of the budget, so
it stays on the pending list until it is settled.

While rnet2 was drawn, one model run at tt gave no dynamic range, because the sweep's noise-limited points spread
3.05 dB against the 3 dB that the script allows. The next run read 85.9 dB. Those short sweep records sit close to
that bound (2.87 dB at ss in another run), which is record scatter rather than a change in the design.

## Comparator drawn

The comparator's tail jumps by about 1 V at each rising clock edge, so any difference between the p and n nodes
(fp and fn, lp and ln, the buffers, q and qb) in their coupling to tail, the clocks or the supplies becomes an input
offset, about 12 uV for 0.001 fF more on fp. The first layout ran full-width tracks with the p and n nets at
different heights and the shared nets' columns on one side. Extracted, it had 4.4 mV of built-in offset at tt (3.0
at ss, 5.9 at ff), against 0.006 mV on the schematic, so q never flipped at 1 mV, no comparator row printed a
figure, and the model's staircase (+-0.8 mV) found no threshold. The same netlist with every coupling set equal to
its mirror twin read 0.006 mV. Seven rearrangements of that layout read 31, 16, 13, 13, 19, 4.4 and 4.9 mV.

The core is now one half drawn once and placed twice, the second copy mirrored: the input pair as A B B A | B A A
B, the reset switches, the latch and both buffer stages. A mirror image still can't avoid one crossing on the axis
for the cross-coupled latch and for the common-centroid pair, so each crossing (lp/ln, fp/fn, inp/inn) is
balanced, one met2 and one met4 bridge a net between equal vss tracks, with the columns running as far below the
bridges as above. One slip is worth keeping. The pair's crossing columns first ran only upwards from their bridges,
so the net whose met2 bridge lay under them had 0.01 fF more to vss, which gave 0.2 mV. The SR latch and the clock,
enable and tail logic are not mirrored, because the SR latch itself is not symmetric, and sit below and above the
core behind vss tracks. Extracted at tt, fp and fn now differ by 0.007 fF of total capacitance and lp and ln by less
than 0.0001 fF, and the cell bench finds the threshold within its 12 uV step of zero.

The wiring also slowed the decision. About 24 fF on each latch node with the tail limited to 20 uA took a 1 mV
decision at ss from 3.4 ns (schematic) to 15 ns, against 10 ns allowed. The latch is now 4 um in two fingers, the
second buffer stages and the SR latch are doubled, the second stages sit in the mirrored core (resetb from 30 to
17 fF), and the tail limit is 16 times the bias unit, about 80 uA while the clock is high. The attempts, offset at
tt and decision at 1 mV of overdrive at ss from the cell bench (`signoff run signoff/core.toml`):

| Layout | Offset, tt | Decision, ss |
|---|---|---|
| first layout, couplings set equal in its netlist | 4.4 mV | 11.4 ns |
| mirrored core, first sizes | 0.494 mV | 14.99 ns |
| buffers in the core, devices doubled | 0.458 mV | 13.28 ns |
| tail limit 8x | 0.568 mV | 10.37 ns |
| tail limit 12x, vss shields on both sides of each crossing | 0.214 mV | 9.82 ns |
| pair crossing on its own columns, centred | -0.006 mV | 10.18 ns |
| tail limit 16x, second buffers doubled | -0.006 mV | 9.85 ns |
| latch at 4 um | -0.006 mV | 9.45 ns |
| final, a shield between the latch's gate track and lp | 0.006 mV | 9.36 ns |

The cell bench times the decision at 1 mV either side of the threshold that it finds first, since a 1 mV input
about zero is no overdrive at all for a comparator with tens of millivolts of random offset (3 sigma of 37.8 mV
over 50 extracted samples, from its 0.5 um input devices).

The comparator bench of the modulator (`signoff sim signoff/hursd2.toml comp --corner tt,ss,ff`) now reads
decisions of 5.44, 9.69 and 3.96 ns at tt, ss and ff, all under 10 ns, and kickback of 0.94, 0.07 and 1.50 mV. Its
search for the smallest input resolved reads 100 uV at tt and ss and 10 uV at ff, against the 10 uV row. At tt a 10
uV input always came out high. A search outside sign-off in 0.1 uV steps (copies of the tt deck under plain
ngspice in the kit's compatibility mode) put the threshold at +7.5 uV, 2.0 uV with every p and n coupling of the
core set equal, +25 uV with only the fp/fn couplings equal and -16 uV with only the lp/ln couplings equal, so the
two remaining crossings partly cancel. The row stays on the pending list with its best figure. A built-in offset
of 7 uV is far below the random one and costs the loop nothing, but the row asks for decisions at 10 uV about
zero, and closing it needs the fp/fn crossing balanced below 0.001 fF and a mirrored SR latch.

## CI run time with the second integrator and the comparator drawn

The pinned CI run of bb2e5e1 took 2987 s of wall time and 5735 s of CPU, against 444.6 and 387.8 s for a180eb7's
tt `mod` run side by side on an eighth CPU, 13.8 mod-units and over the 12 allowed. The nine agreement runs are
gone (3.57 units in the run of 25985d1), but the nine `mod` runs took 3221 s, 358 s a run, against 107 s in that
run. Each `mod` run also makes the model's block decks, 33 s of it.

Runs of the tt `mod` at input 0, each pinned to a CPU of its own while other work ran on the rest of the machine:

| Tree | CPU s |
|---|---|
| bb2e5e1, as in CI (from its run folder) | 384 |
| bb2e5e1 with the comparator simulated from its schematic | 330 |
| bb2e5e1 without the decision breakpoints | 351 |

So the breakpoints cost about a tenth and the extracted comparator about a seventh. The rest came with the
extracted OTA2 and rnet2. Before they were drawn, nine runs two at a time on a shared machine took 189 s a run, and
after it, five at a time, 253 s without and 306 s with the breakpoints, none of them pinned. That step has not been
timed side by side yet, and it stays on the pending list with the CI time. What to try next: the transient's cost
on the extracted OTA2 and rnet2 alone, the comparator cell bench's 50 offset searches (346 s) at a coarser step,
and the model's block decks, which repeat at each of the three inputs of a corner.

## Cutting the CI time

The run of bb2e5e1 was 13.8 mod-units. Five cuts were tried, each against the same tree without it, side by side
on one machine.

| Attempt | Result | Kept |
|---|---|---|
| Block decks once a corner | The six block decks (31 s at tt) ran in every `mod` run and in `model`, twelve times where three do. They now run once a corner into a store under build/model/blocks, named by a digest of the corner's header and cells and of every file the decks read, and a lock lets the other runs of that corner wait. The density gap is the same to the printed digit at all nine points | yes |
| chgtol=1e-13 on the modulator rig | No capacitor in the modulator holds 3e-11 C, so at reltol=1e-3 the charge floor chgtol sets every truncation error. On a 15 us run at tt the accepted time points fell by 27 % and the rejected ones from 765 to 111, and nine `mod` runs took 0.72 of their CPU. The corrected estimate moved by up to 6.6e-4 of full scale (ff, -0.5), a gain change of about 0.13 % at every corner | no, over the 5e-4 allowed |
| chgtol=3e-14 on the modulator rig | Nine runs took 0.82 of their CPU (1846 s against 2248 s, run together at seven a time, block decks included). The estimate moved by at most 3.2e-4 (ff, -0.5), the density by one count at two points, and wake_us by one clock period at three, which is its resolution: the settled test is made once a period, and the baseline itself reads 0.36 or 0.56 us at tt depending on the input | yes |
| Comparator cell offset search in 11 steps | The offset moved by 0.02 mV (37.81 against 37.78 mV, 3 sigma), but the decision time, which is measured at 1 mV about the threshold found, moved from 9.365 to 9.307 ns at ss, because the threshold is now known to 0.2 mV only | no |
| Power-down deck at the mod deck's 10 ns step limit | 0.67 of the CPU of its 2 ns limit. The power-down current at ff, 1.9 V and 85 C moved by 0.06 % (0.04275 to 0.04278 uA) | yes |

chgtol on the rig also moved the power-down current, from 0.0421 to 0.0428 uA at ff and from 1.4 to 2.1 nA at tt.
A nanoampere average over 3 us of power-down is about as fine as the transient resolves, and the row's limit is
5 uA. The sine deck shares the rig, so a spectrum comparison should check chgtol beside reltol and trtol.

The pinned CI run of ae05430, with the first, third and fifth cuts, took 2236 s of wall time and 4254 s of CPU,
against 373.3, 367.6 and 359.9 s for a180eb7's tt `mod` run beside it on an eighth CPU: 11.6 mod-units. A `mod` run
is now 0.63 of a unit, still above the half unit that the plan sets for each modulator-length run once every block
is drawn.

## The mod bench in a mismatch sample

`make corners` on a fresh clone of bb2e5e1 stopped at its eight mismatch samples of the modulator at input 0. Each
sample printed its transistor figures, and then the model's noise deck refused its operating point (x1 sat 1.23 V
off balance, because OTA1's offset drives the open-loop integrator of that deck to its rail), so every sample
exited with an error. The model's block decks are meant for the corner's nominal parameters, so in a mismatch
sample `mod` now stops after the transistor figures and says that it prints no density gap. The agreement row is
judged on the nominal runs, which are unchanged.


## Bias drawn

The mirrors are interdigitated on one finger an island: mo1, mo2, moc and msense about mn1 as A B C S N S C B A,
with the halves of mn2 outside them and a dummy at each end, and mp1 and mp2 as A B B A between lvt dummies. The
start-up sits at the right-hand end of both rows. The reference resistor is three strips in series between two
dummies. Each res_high_po strip carries its own two heads, about 377 ohm with the 0.247 um that the model adds to
the body, so three strips of a third of 78.3 um would be about 3 % high and the current about 6 % low (a
constant-gm current goes with 1/R²). The strips are 25.31 um each. The cell bench on the schematic read 5.0657 uA
at tt with one strip and 5.068 uA with three.

Extracted, the outputs read 5.062 uA at tt, 3.448 at ss and 7.154 at ff against 5.068, 3.527 and 7.023 on the
schematic. A schematic with every finger as an instance of its own gives the extracted figures exactly, so the
gap is the model's nf, which Magic's fingers do not carry, and not the wiring.

Two slips were met while drawing. The nres and vss columns were first drawn before the rows, and a column only
reaches the tracks drawn before it, so LVS found nres in two pieces and the NMOS row off vss. The columns are now
drawn after both rows. The enable inverter's NMOS and the bn clamp first shared one diffusion with their gates
side by side, and at l = 0.15 um the widened contact bars left 0.11 um of poly between them (poly.2 in both decks).
They are now separate islands.

## Bias current read from nets

Extraction renumbers devices, so the probes of mn2 in `mod` and of six bias devices in `bias_start` would find
nothing once the bias is drawn. Both benches now read the bias current from a copy of the reference resistor's
three strips, driven by an ideal follower of nres, with its 0 V meter at the grounded end. The first cut put the
meter at the driven end, where the copy's body capacitance rang with the follower at ±0.1 uA from one time step
to the next. The output currents pass 0 V meters in the bench.

Copies of the start-up devices were tried for the start-up current and dropped. msuen and marmbp are on with
almost no drain voltage, so their copies read the followers' solver error (a tenth of a millivolt across some
kilohms) as tens of nanoamperes, and even the copies of the off devices rang with the followers. So `bias_start`
now reads the start-up state from arm, armb and su. A latch that has not let go (arm above a tenth of the supply,
armb below nine tenths, su above 10 mV) counts as an error of 100 %, which the keeper fault shows at tt (arm at
1.48 V).

Side by side on the schematic (before the bias was drawn), every figure of `mod` at tt, ss and ff (input 0)
printed as with the probes, bias_ua_final within a unit of its last digit. In `bias_start` the bias current
agreed within 1e-5 at all five corners. The output meters read the drain terminal current, 0.03 % (tt) to 0.3 %
(ss) below the probe's channel current in the same run, and the settling time moved from 0.154 to 0.174 us at ss.
The error figure lost its start-up leakage term. That term was the latch's supply current (0.1 to 0.5 nA, mostly
the gate leakage of the armb capacitor), which no net shows, and it made up almost all of the old 0.006 to
0.019 %. The figure now reads 0 to 0.0002 %.

## Clock buffer and wake chain drawn

The clock buffer gives each stage its own pair of rows, stacked in signal order (gate, twin, output pair), and
the twin is drawn as two copies of the gate's islands so that it cancels the gate's stacked pull-down. The first
layout put all four stages in one n row and one p row, with every net's tracks across the whole row. Extracted,
gated, buffered and drive carried 29.6, 31.9 and 26.6 fF against the 2 fF estimates, the twin no longer matched the
gate, and the cell bench read a clock low time change of 0.039, 0.092 and 0.030 ns at tt, ss and ff against
0.05. With a row pair a stage, a net's tracks span only the two stages it joins, the three nets carry 14.7, 18.9
and 16.5 fF, and the bench reads 0.021, 0.027 and 0.003 ns. At a 1 ns step limit the four periods of that bench
spread over 0.028 ns at ss, so it runs at 0.1 ns, where they agree to the printed digit. The DAC driver bench still
measures clk_duty at 1 ns.

The wake chain is one wake_flop cell placed five times, with the release logic in rows below and each q carried
to the next d on met4. The bridges were first drawn at one height, and since each ends past the start of the
next, LVS found q1 to q3 merged. They now alternate between two heights. Extracted, ckp and ckb carry about 78 fF
each along the chain and q1 to q4 about 43 fF, so ready rises 3 to 7 ns after the fifth edge (0.5 to 1 ns on the
schematic), and the block draws 2.27 uA at tt against 0.37 uA, still under its 5 uA share. A narrower flop, or the
clock tracks in one row only, would cut both.

At short lengths (0.15 and 0.18 um) adjacent fingers on different gate nets leave their gate contact bars 0.11 or
0.14 um apart against 0.21 um of poly spacing, so every stacked device in both cells has an island of its own with
the stack node on a track, as in the bias.

On the extracted cells (tt, -j 1 on one CPU, against the schematic on the same CPU): `pd` read 0.0471 uA at ff
against 0.0428 and still found all 24 latch nodes at a rail, `dacdrv` took 73.5 s against 58.8 s, and `mod` at
+0.5 read an estimate of 0.49978 against 0.49982 in 304.5 s against 245.3 s of CPU.

## DAC driver drawn

The driver is four rows (n logic, p logic, n drivers, p drivers), with the dp path on the left and the dn path its
mirror image on the right, and the vcm phase and enable devices on the axis. The six outputs leave the top edge on
met3 at a 2 um pitch (dp, dpb, dz, dzb, dnb, dn), each column starting from the lowest output track so that every
output has the same length inside the cell. As in the other small cells, each series stack is one island a gate
net, because the gate contact bars of two nets at l = 0.15 or 0.18 um sit 0.11 to 0.14 um apart (54 poly.2 errors
in the KLayout deck on the first drawing).

The first layout's full-width tracks loaded every stage: twinp carried 70 fF, gatep 42, latep 52 and earlyp 49
against estimates of 1 to 4.5 fF, and the dn nets 5 to 10 fF more than their dp twins. The cell bench read a width
error of 0.134 ns at ss against 0.037 on the schematic. Trimming the tracks to their stubs, putting each dp net's
track beside its dn twin and the path nets on columns beside their devices took it to 0.092 ns. The modulator's
own DAC driver bench still missed at ss, where hold carried 76 fF and twinp's wire slowed the twin NOR's stacked
pull-up more than gatep's slowed the gate NOR, so the pulse came out wide.

| Attempt (ss) | dac_edges (ns) | dac_charge (ns) |
|---|---|---|
| hold on one column on the axis, shared nets beside their devices | 0.098 | 0.284 |
| single hold and dzb stacks | 0.117 | 0.272 |
| twin-fed drivers nearest the axis | 0.124 | 0.261 |
| twin NOR pull-ups from 4.8 to 6 um | 0.029 | 0.156 |

The limits are 0.1 and 0.25 ns. The larger pull-ups stay in the netlist with their reason. An attempt to move each
dn track to its dp twin's height, for an exact mirror image, shorted vss, en, clk and qb in LVS through via pads
that merged with a neighbouring terminal's stub, and it was dropped.

With the extracted driver the comparator's decision time at ss rose from 9.69 to 9.86 ns against 10, because q
and qb now carry about 8 fF of wire inside the driver on top of the 20 fF estimate. The comparator bench, which
holds the driver, took 1.16 times its CPU side by side.

## Top level drawn

mod2 places the nine drawn cells as instances and wires them by hand (layout/top.py). The drawn networks have
their switch rows above the capacitors, so rnet2 is mirrored and placed 10 um higher than rnet1, which lines up
every switch-row track of the two, and the phase, reset, reference and supply tracks cross the middle channel as
straight met2 lines. The OTAs sit above their networks, the bias above OTA2 and the comparator above rnet2's
resistors. The digital strip at the bottom holds clkbuf, dacdrv and wake under a guard ring of its own, with the
DAC driver centred between the networks so that its six met3 outputs rise straight up the middle channel. vrefp,
vrefn and vcm also run as 2 um met4 lines along the switch rows. Two MIMs between vdd and vss fill the free
corners (39 pF). At the rising clock edge the `mod` bench draws about 2 pC in 0.6 ns from vdd (peak_supply_ma 5.0
at tt), which 39 pF holds to about 50 mV of droop. The cell was 347.7 by 647.6 um, 0.225 mm² against the 0.25 mm²
budget. In signoff/top.toml DRC has no error in either deck, LVS matches 405 devices and 11 ports, and the LEF
check passes (run of e171165).

The top-level wiring reaches the benches of hursd2.toml through analog/mod2.spice, which holds each inter-block
net's capacitance from the extraction of mod2 less what the leaf cells' own extractions hold on the same ports. The
DAC phases carry 44.8 to 58.6 fF against the 60 fF estimate, but the clock and the comparator outputs two to
five times theirs (ck 92.3 fF against 40, q 93.9 and qb 69.7 against 20, rst and rstb 71 and 80 against 40). The comparator and DAC driver benches take the same values. x2n takes a longer path than x2p, over the
comparator to its far side, so it carries 55.1 fF against 45.2. Every DAC phase has at most 0.09 fF to a summing
node or a comparator input, and ck, q and qb none to x2p and x2n once a vss column was drawn between the
comparator's clock column and rnet2's outn spine (0.7 fF before). rst has about 1 fF more to each network's sn,
where its line runs beside the p-row sn track, and it switches only when the integrators are released.

Slips met on the way: OTA2's inputs were first left off rnet2's summing nodes (LVS found 99 nets against 97); the
guard ring's contacts overlapped at its corners (ct.2, mcon.2, licon.2); the ring's tie stacks left met3 squares
under the minimum area (m3.6); and the make variable naming the LVS copies was defined below the gds rule, so the
copies were never written. Each is mended in the script or the Makefile.

## CI time with every leaf cell drawn

Each extracted cell adds devices and nodes to the `mod` transient. On a 15 us stretch of the tt run, the extracted
bias, clock buffer and wake chain took the circuit from 3482 to 3712 equations, the Newton iterations up by 9.5 %
and the load time of each iteration up by 14 %. Side by side on one CPU, a `mod` run at +0.5 took 245 s on the
schematics of the clock buffer and wake chain and 305 s on their extracted cells, and 236 s against 249 s for the
DAC driver. The comparator bench, which holds the DAC driver, took 1.16 times its CPU.

One more cut was tried on the modulator rig: reltol=2e-3 on top of chgtol=3e-14. On the short run it took 16 %
off the iterations and the time points, but over the nine `mod` points it moved the corrected estimate by up to
9.6e-4 of full scale (ss, +0.5), a gain change of about 0.19 %, against the 5e-4 allowed, so it was not kept.

## Comparator decision time with the top-level wiring

With the comparator above rnet2, q and qb ran about 350 um down the right edge to the DAC driver, and q on to its
port. The extraction put 93.9 and 69.7 fF of wiring on them, and the SR latch took 10.94 ns at ss against 10 ns
(10.70 at ss_cold_fastrc). The comparator now lies on its side in the digital strip, above wake and right of the
DAC driver, with wake and the strip's supply lines 20 um lower to make room, so mod2 is 347.7 by 667.6 um (0.232
mm²). The comparator cell itself is unchanged. x2p and x2n come down rnet2's output spines to its inputs at the
right end of the strip, away from the clock, q and qb at its left end, and screened by vss from wake's clock phases
and from the bias line. inp is reached from under the comparator and inn from over it, so x2n's spine runs on as
far as x2p's, which keeps the two wires at 37.6 and 35.6 fF. The comparator's bias line now runs down the right
edge (ibc 57.0 fF against 15.1).

| Attempt | Change | q / qb wiring | decision at ss | at ss_cold_fastrc |
|---|---|---|---|---|
| d212abe | comparator above rnet2 | 93.9 / 69.7 fF | 10.94 ns | 10.70 ns |
| 1 | comparator in the strip, clk, q, qb, en and vdd columns at 1 um pitch | 34.6 / 15.1 fF | 10.09 ns | not run |
| 2 | q and qb columns apart, a vdd column between q and the clock | 26.3 / 12.6 fF | 9.99 ns | 9.74 ns |
| 3 | no vdd column, q's column at least 1.8 um from every neighbour | 24.3 / 12.7 fF | 9.94 ns | 9.69 ns |

In the first two attempts only cw_q and cw_qb changed in the bench, and the third took every load from its
extraction (4c72a2b). In attempt 1 the clock column beside q's added 11.6 fF from q to ck, and q and qb side by
side 9 fF between them, which counts twice because they swing in opposite directions. The vdd column in attempt 2
only moved q's coupling from ck to vdd, since ck is steady while the latch decides. The margin at ss is 0.06 ns.
When en got its own column beside the DAC driver, its old riser was left in the script, touched q's new column,
and LVS found en and q shorted. The riser is gone.

## The top level on its own extraction

signoff/top.toml runs the mod deck on mod2 extracted whole, at +0.5 of full scale at tt, ss and ff. The modulator
rig included analog/mod2.spice, integ1 and integ2 itself, which beside an extracted mod2 would define the cell
twice, so the deck now takes the levels above the leaf cells from a file of its own: benches/mod_levels.inc (the
three netlists, for every configuration that lists leaf cells) or benches/mod_drawn.inc (none, for top.toml,
through `model/run.py mod --drawn-top`). Extraction names the bias cell's node xbias_nres, so the bias meter's tap
moved into the two files. On the leaf-listed configuration, mod at tt and +0.5 printed every figure in the same
digits before and after the split (4f9cfce beside the change, one run each). The top-level bench does not run the
model, whose block parameters come from benches on the leaf cells.

In the CI run of 75e3a3a the three top-level points met both rows: density error 0.0078, 0 and 0.0078 at tt, ss
and ff, and a corrected estimate 8.1e-5, 3.1e-4 and 2.4e-4 of full scale above the input. The leaf-listed runs at
+0.5 read -5.4e-4, 3.1e-4 and -1.8e-4, so at tt the drawn wiring moves the estimate by 6.2e-4 of full scale
against the lumped wiring values, within the 2.5e-3 budget. A top-level run took 221 s of CPU against 297 s for a
leaf-listed `mod` run in the same CI, which also runs the model and, once a corner, its block decks.

### DAC phases

Each DAC driver output rose straight from its pin to its switch-row line, where the line runs on to rnet1 on the
left and rnet2 on the right. dp's pin lies 10 um left of dn's, so dp reached rnet1 through 10.8 um less wire than
dn, and rnet2 through 9.2 um more; dpb and dnb were 5.2 and 6.8 um apart (from the drawn coordinates). Each output
now hops on met4 to a group of columns 0.8 um apart under the lines. dp moves right and dn left, so the hop adds to
dp's way to rnet1 what its place saves, and to dn's way to rnet2. With dp meeting its line where the two ways to
rnet1 balance and dn 0.8 um from there, dp and dn reach rnet1 through equal lengths and rnet2 within 1.6 um, and
dpb and dnb likewise. The lengths are to the ends of the networks' own tracks; inside the cells the p and n switches are
drawn alike. dz and dzb hop first, out to either side, because a column may rise past another's lower part only
where that one has already hopped away: with dz and dzb moved inwards the order of the hops had no solution. DRC
and LVS passed on the first build. Extracted, the six phases carry 48.1 to 60.3 fF of top-level wiring (44.6 to
58.6 before); dpb and dnb still differ by 12 fF, from their neighbours in the p row rather than their lengths.
The electrical weight of either is small: a pulse is framed by one phase's own two edges, so a delay common to
both edges does not change its charge, and 10 um of met2 adds about 3 ohm.

### Decoupling

The largest sample of i(vdd) is no measure of the peak supply current. At ff it read 7.78 mA one time step before
-3.37 mA: the integration method rings on the ideal supply's current at the clock edge, and the 5 mA "for about
0.6 ns" on which the two MIMs were sized at tt was the same ringing. The charge drawn above the average from 1 ns
before to 5 ns after each rising clock edge nets the swings out; it is now a mod figure (edge_charge_pc, with
tests on a known pulse, pulses at the falling edge, unequal pulses in both orders and ringing that nets to
nothing). In the CI run of 75e3a3a the largest edge drew 1.68, 2.26 and 2.74 pC at ss, tt and ff. The two MIMs
give 35 pF at ff's low MIM capacitance (1.778 fF/um2), 79 mV of droop if the pins gave none of that charge. A
third MIM, 91 by 159 um in the free space right of OTA2 under the bias cell, with its top plate on a met4 strap
down to the switch rows' vdd line and its bottom plate tied to the vss column that screens rnet2's output spines,
brings the decoupling to 68.3 pF typical and 60.6 pF at ff, 45 mV. DRC and LVS passed on the first build.

### The planted top-level slip

tests/faults/top_ota2_bias_off.patch stops the bias line to OTA2 3 um short of OTA2's bias track. Its via then
lands on OTA2's vdd track, and LVS reported vdd holding an nfet drain of the bias cell's output mirror, with ib1
and ib2 unmatched. The comment in the patch first said only that the line was left off OTA2, and now says where
the via lands.

## CI time with the whole modulator drawn

The CI run of 75e3a3a, pinned to two CPUs beside nine tt `mod` runs of a180eb7 on a CPU of their own, took 6265 s
of CPU against their 388.5 s average: 16.1 mod-units, over the 15 allowed. The three top-level `mod` runs added
1.7 units and mod2's DRC, LVS, extraction and planted slip about 0.7. The `mod` runs of hursd2.toml are 6.9 units,
so the cuts were tried on the modulator rig, each on the tt `mod` run at +0.5 of full scale beside a run of the
unchanged rig. A run's time moved by up to 10 % from one batch to the next with the machine's other work, so the
number of time points (ngspice's data rows) was read beside it.

| Attempt | Time points | ngspice time beside the unchanged rig | Estimate moved (of full scale) | Kept |
|---|---|---|---|---|
| unchanged rig | 27420 | | | |
| step limit 20 ns instead of 10 ns | not read | 266 s against 260 s | 1.8e-5 | no, no gain |
| method=gear | not read | 350 s against 260 s | 8.3e-4 | no, slower and moved too far |
| abstol=1e-9 | 27391 | 236 s against 211 s | 2.6e-5 | no, no gain |
| abstol=1e-10 | 27385 | 210 s against 237 s, then 228 s against 211 s | 3.5e-6 | no, inside the scatter |
| abstol=1e-10 and vntol=1e-5 | 27386 | 226 s against 211 s | 1.0e-6 | no |
| no decision breakpoints | 20822 | 196 s against 237 s | 7.2e-3 | no, the stall of design review V6 |
| breakpoints from 1.7 ns after the edge, not 0.3 ns before | 25966 | 205 s against 209 s | 2.5e-4, and the density one count | no, under 5 % |
| breakpoints 2.5 ns apart instead of 2 ns | 26271 | 192 s against 209 s | 1.7e-4 | no, under 5 % |

Most of the time points come with the decision breakpoints, which keep the step near 0.2 ns over the first 10 ns
of each period, and without them a decision that stalls near the latch's balance point costs the estimate a
whole count. The two looser spacings took 4 to 5 % of the points off at one point, less than the 7 % that the CI
is over, and each loosens the guard against the stall. No cut was kept, and the CI time stays on the pending list
with its figure. With reltol=2e-3 (tried with the leaf cells drawn) the attempts on the rig are three and more.

The gear run shows how far the integration method alone moves the corrected estimate at this tolerance: 8.3e-4 of
full scale, near a third of the 2.5e-3 row. That is a candidate among the transient's own tolerances when the
model is closed against the transistors.

## The fully drawn modulator on a sine

`make sine` ran once on a fresh clone of 9b1bf02, every leaf cell extracted and the wiring between them from
analog/mod2.spice, in 6552 s of CPU (3521 s with only ota1 and rnet1 drawn). The transistors read 74.8 dB SNDR at
-6 dBFS with the in-band noise at -79.1 dBFS, against 80.9 dB and -86.2 dBFS in the quiet model over the same
record, and -85.8 dBFS in the transistor record of 25985d1. The target stops at its own 3 dB check on the SNDR
gap. The harmonics of one 8,192-clock record do not stand clear of their noise (design review U4), but 7 dB of
in-band noise is far outside the 1.1 dB rms that one record scatters by, so the drawn blocks add an error that the
model does not carry. No cause is settled. An error of the DAC charge that depends on the bits before it enters
unshaped, and one of 1e-3 of full scale from pulse to pulse, spread over the Nyquist band, leaves about -81 dBFS in
20 kHz, so the DAC driver and the switches with their drawn wiring are the first to swap for their schematics in a
shorter transistor record; the comparator's built-in offset and its slow decisions at small inputs are shaped by
the loop and come after. The trace belongs with closing the model (pending, model-closed). The density, DC error
and agreement rows, which read 256 clocks at DC, do not see it, and the SNDR row is judged on the model.
