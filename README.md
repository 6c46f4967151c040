# hursd2

hursd2 is the housekeeping ADC of an optical transceiver in SKY130. It reads laser bias, monitor photodiode current,
supply and temperature through a second-order continuous-time delta-sigma modulator clocked at 5.12 MHz, followed
by a sinc3 decimator (oversampling ratio 128, 40 kS/s). It wakes within 2 us of enable and sleeps between samples,
from 1.7 to 1.9 V over -40 to 85 C.

The loop filter is L(s) = 2/(sT)^2 + 3.5/(sT), built from two active-RC integrators with resistor DACs feeding both.
The comparator decides on the rising clock edge and the return-to-zero DAC pulse fills the second half of the
period, so the comparator and driver delays fall before the pulse and the noise transfer function is exactly
(1 - z^-1)^2 without an excess-loop-delay path.

```
          Rin        C1                R2        C2
 vinp ──/\/\──┬─────||─────┐   ┌──/\/\──┬─────||─────┐
 vinn         │  ┌──────┐  │   │        │  ┌──────┐  │    ┌──────────┐   ┌────┐
              └──┤ ota1 ├──┴───┘ x1     └──┤ ota2 ├──┴────┤StrongARM ├───┤ SR ├──► q
                 └──────┘                  └──────┘  x2   └────▲─────┘   └─┬──┘
   DAC1 Ru/2 ──► sp1, sn1          DAC2 Ru ──► sp2, sn2        │ ck        │
        ▲                               ▲                  ┌───┴────┐  ┌───▼────┐
        └────── vrefp, vcm, vrefn ──────┴──────────────────┤ clkbuf │──┤ dacdrv │
                                                           └───▲────┘  └────────┘
   bias (beta multiplier) ──► ota1, ota2, comp                 clk, en
   wake (reset release, ready) ──► C1 and C2 resets
```

Everything is fully differential. The references vcm = 0.7 V, vrefp = 1.1 V and vrefn = 0.3 V come from the
system, so full scale is ±0.8 V differential. Ports, operating conditions and the clock requirement are in the
datasheet, under doc/.

## Results

Every figure below comes from the CI run on a clean clone of commit d932247 on 2026-12-23 (`.ci/run`, pinned to two
CPUs, which ran `signoff run` on signoff/core.toml, signoff/crossing.toml and signoff/hursd2.toml). OTA1 and rnet1
are simulated from the netlist that signoff extracts from their layout (capacitance only), and every other block from
its schematic with junction areas and estimated wire loads. signoff's own table calls a run "schematic" whenever any
block in it is, so the Source column here says "extracted core" where a bench holds OTA1 or rnet1. The model and the
decimator are not built. core.toml and crossing.toml ended in SIGNOFF PASS, and hursd2.toml in SIGNOFF OPEN with
every transistor row met and only the model and decimator rows open.

| Figure | Limit | Value (worst corner) | Source | Run |
|---|---|---|---|---|
| Density error at -0.5, 0 and +0.5 of full scale, tt | ≤ 0.02 | 0 | extracted core | CI, `mod` |
| Density error, every corner | ≤ 0.02 | 0.0078 (ss) | extracted core | CI, `mod` |
| Wake-up time | ≤ 2 us | 0.56 us (ss) | extracted core | CI, `mod` |
| Active power at tt, 1.8 V, 27 C | ≤ 1.0 mW | 0.519 mW | extracted core | CI, `mod` |
| Power-down current at ff, 1.9 V, 85 C | ≤ 5 uA (stretch 1 uA) | 0.040 uA | extracted core | CI, `pd` |
| OTA1 phase margin, differential / common mode | ≥ 55 deg | 73.0 / 62.2 deg (ff) | extracted core | CI, `pm1` |
| OTA2 phase margin, differential / common mode | ≥ 55 deg | 78.7 / 76.6 deg (ff) | schematic | CI, `pm2` |
| Bias start-up error | ≤ 1 % | 0.018 % (tt) | schematic | CI, `bias_start` |
| OTA1 input offset, 3 sigma of 50 samples | ≤ 9 mV | 2.46 mV | extracted core, mismatch | CI, `offset1` |
| SNDR at -6 dBFS | ≥ 74 dB | not measured | model (not built) | pending |
| Dynamic range (stretch) | ≥ 80 dB | not measured | model (not built) | pending |
| Model agreement on density | ≤ 0.02 | not measured | model (not built) | pending |
| Decimator bench, reset test, slack and routing | | not measured | not built | pending |

The project's own rows, from the same run:

| Figure | Limit | Value (worst corner) | Source | Run |
|---|---|---|---|---|
| DAC pulse edge error | ≤ 0.1 ns | 0.024 ns (ss) | extracted core | CI, `dacdrv` |
| Clock low-time change through the buffer | ≤ 0.05 ns | 0.0058 ns (ss) | extracted core | CI, `dacdrv` |
| DAC1 charge width against the clock low time | ≤ 0.25 ns | 0.169 ns (ss) | extracted core | CI, `dacdrv` |
| Comparator decision time at 1 mV | ≤ 10 ns | 3.93 ns (ss) | extracted core | CI, `comp` |
| Smallest comparator input resolved | ≤ 10 uV | 1 uV, the search's floor | extracted core | CI, `comp` |
| Comparator kickback on x2 | ≤ 5 mV | 1.19 mV (ff) | extracted core | CI, `comp` |
| Input noise, 20 Hz to 20 kHz, .noise estimate | ≤ 20 uV | 17.4 uV (ff) | extracted core | CI, `noise1` |
| OTA1 noise share at its input, .noise estimate | ≤ 34 nV/rtHz | 25.9 nV/rtHz (tt) | extracted core | CI, `noise1` |
| OTA1 / OTA2 output common-mode error at the operating point | ≤ 50 mV | 21.0 / 27.5 mV (ss) | extracted core / schematic | CI, `pm1`, `pm2` |
| Input current in power-down at 0.3 of full scale | ≤ 1.5 uA | 1.25 uA (ff) | extracted core | CI, `pd` |
| Hot crossings (ss and ff at 1.7 V, 85 C), the short benches' rows | as above | all met, worst OTA1 common-mode margin 62.5 deg | extracted core | CI, `hot_*` rows |
| Cold crossings of transistors against passives | as above | all met, worst input noise 16.3 uV | extracted core | CI, signoff/crossing.toml |
| OTA1 DC gain / unity-gain frequency, 80 kohm and 8.5 pF load | ≥ 55 dB / ≥ 15 MHz | 59.6 dB (ff) / 16.8 MHz (tt) | extracted | CI, signoff/core.toml |
| Rin over R_dac1 | 2 within 0.2 % | 2.000 | extracted | CI, signoff/core.toml |
| Core area, ota1 / rnet1 | | 43,739 / 42,562 um2 | drawn | CI, signoff/core.toml |

Outside CI, `make corners` on commit d932247 ran the modulator at vin_fs = 0 over 8 fixed mismatch samples (the
kit's mismatch of every device, MC_MM_SWITCH=1, seeds 1 to 8) on the extracted core. The corrected input estimate,
the count corrected by the first integrator's change across the window, puts the input-referred offset at a mean of
1.17 mV and a sigma of 2.81 mV. Three times OTA1's own sigma of 0.81 mV is 2.42 mV, so OTA1 carries most of it. The
plain count stayed within one count (0.0078) of zero in every sample. `make crossings` ran every short bench and the
modulator at ±0.5 of full scale at the four crossings of the ranges, and every figure met its row (doc/crossings.md).

### Run time

A mod-unit is the CPU time of one tt `mod` run of commit a180eb7 (`signoff sim signoff/hursd2.toml mod --corner tt
--at vin_fs=0.5`) on the machine at hand. Side by side on one machine, pinned to one CPU while the CI run below
used two others, that run took 371.9 s and the same run of d932247, on the extracted core, 181.5 s, a ratio of
0.488. On the same machine with less load the a180eb7 run took 323 s.

The CI run above took 1596 s of wall time pinned to two CPUs (`taskset -c 0,1`), and 3141 s of CPU, which is
8.4 mod-units (9.7 against the 323 s figure). That is over the 6 mod-units planned for this stage, and it is on the
pending list. The seconds below are each bench's runs added up, from the start and end times of their run folders.
Each run has one thread and a CPU of its own, so they stand for CPU seconds.

| Bench | Runs | CPU s | mod-units |
|---|---|---|---|
| `mod` | 9 | 1462 | 3.93 |
| `comp` | 7 | 801 | 2.15 |
| `dacdrv` | 7 | 426 | 1.15 |
| `bias_start` | 7 | 117 | 0.31 |
| `pd` | 3 | 88 | 0.24 |
| `offset1` | 50 | 59 | 0.16 |
| `pm1` | 7 | 48 | 0.13 |
| `noise1` | 7 | 25 | 0.07 |
| `pm2` | 7 | 7 | 0.02 |
| core.toml benches | 6 | 9 | 0.02 |
| the rest (pytest, Python environment, apt, DRC, LVS, extraction, the planted faults) | | 99 | 0.27 |

## Getting started

The checks need ngspice 45, Magic and Netgen, Verilator 5 and Icarus Verilog, Yosys and OpenROAD with the stock flow
under $FLOW_HOME, the SKY130 PDK under $PDK_ROOT, and `signoff`, the project's
sign-off command, which runs every bench at every corner and holds each figure to the specification. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list
(signoff/pending), which CI prints. make builds its own Python environment in build/venv (NumPy, pytest, Matplotlib
and the klayout module, from requirements.txt), and installs python3-venv with apt where the system lacks it.

| Command | What it does |
|---|---|
| `make typ` | the modulator at typical, woken from power-down, with the densities at -0.5, 0 and +0.5 of full scale |
| `make test` | the measurement tests, then `signoff run` on every configuration in signoff/ |
| `make corners` | the modulator at ss and ff (or `CORNER=`, `VDD=`, `T=`), the OTA1 offset over 50 samples, and the modulator at vin_fs = 0 over 8 mismatch samples with the spread of its corrected input estimate |
| `make crossings` | each block's short bench, and the modulator at ±0.5 of full scale, at the four crossings of the ranges (recorded in doc/crossings.md) |
| `make gds` | the core's layout script, build/gds/ota1.gds and rnet1.gds |
| `make model` | the model's technique check against the discrete-time loop, then the `model` bench at one corner (`CORNER=`, tt by default) with its spectrum and SNDR-against-amplitude plots in build/model |
| `make technique` | the technique check alone (also part of `make test`) |
| `make decim` | the decimator's self-checking bench around the model, the Icarus reset test and the OpenROAD flow |
| `make flow` | the decimator through the kit's stock OpenROAD flow into build/flow |
| `make sine` | the transistor modulator with a -6 dBFS sine over 8,192 clocks at tt beside the model's record of the same input, outside CI (over an hour of CPU) |
| `make datasheet` | doc/datasheet.md and its plots, from the tables and run folders of the last `make signoff` and the run record it writes (build/signoff/run.txt) |
| `make core` | the layout, `signoff run signoff/core.toml` (DRC, LVS, extraction and the core's rows), then `pm1` at three corners and `mod` at tt on the extracted core |

CI (.ci/run) installs what it uses and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | one subcircuit a file: bias, ota1, ota2, rnet1, rnet2, comp, dacdrv, clkbuf, wake, and the levels integ1, integ2, mod2 |
| layout/ | the klayout.db script of the drawn core (ota1 and rnet1) and the script of its picture |
| benches/ | ngspice testbenches, the bias design current (bias.inc) and the crossings configuration |
| model/ | the real-number model with its record and technique benches, its ideal parameters, and the block decks and script that take its parameters at a corner |
| rtl/ | the sinc3 decimator |
| verif/ | the decimator's self-checking bench around the model and its Icarus reset test |
| flow/ | the decimator's OpenROAD configuration, constraints and its one script |
| scripts/ | the clock generator, the modulator figures with the corrected input estimate, the noise share, the mismatch spread, the spectrum and dynamic range, the datasheet and the model's plots |
| tests/ | tests of the measurement code, test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | hursd2.toml (every locked row), core.toml (the drawn core), crossing.toml (the cold crossings), the blocks and benches they share, the copied locked limits and the pending list |
| doc/ | datasheet and its template, design review, design notes, the crossings record, the core's layout picture and the datasheet's plots |
