# hursd2 datasheet

hursd2 converts a differential voltage of ±0.8 V full scale about vcm into a bitstream at 5.12 MHz. It is a
second-order continuous-time delta-sigma modulator on two active-RC integrators, a StrongARM comparator and
return-to-zero resistor DACs. The sinc3 decimator that turns the bitstream into 23-bit words at 40 kS/s is not
built yet.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.7 | 1.8 | 1.9 | V |
| Temperature | -40 | 27 | 85 | C |
| vcm | | 0.7 | | V |
| vrefp | | 1.1 | | V |
| vrefn | | 0.3 | | V |
| Clock frequency | | 5.12 | | MHz |
| Clock low time | 97.51 | 97.66 | 97.81 | ns |

The DAC pulse lasts exactly as long as the clock is low, so the clock's duty cycle sets the conversion gain. An
ordinary 45 to 55 % clock would move the density at half scale by up to 0.056. The low time must therefore be T/2
within 0.15 ns, which is what the DAC gain budget leaves, and the clock buffer passes it on within 0.05 ns (the
`dacdrv` testbench holds that figure).

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| vinp, vinn | input | analog input, ±0.8 V differential full scale about vcm |
| vrefp, vrefn, vcm | input | references from the system |
| clk | input | 5.12 MHz clock with the low time above |
| en | input | active-high enable, asynchronous. Low gates the bias, shorts C1 and C2, clears the wake logic and the SR latch (q = 0) and parks the DACs at vcm |
| q | output | bitstream, 1 means +1. Stable from the comparator decision until the next rising clock edge, so it is sampled on the falling edge |
| ready | output | high once the integrators are released, synchronous to clk |

## Input impedance

The input sees the first integrator's input resistors. In operation each summing node is a virtual ground at vcm,
so the differential input impedance is 2 Rin, 160 kohm nominal, resistive, and it moves with the res_high_po corner
(about 137 to 169 kohm from ff to ss, scaled by the ratio of the power-down measurement below to its nominal value). In power-down the reset
switches join each summing node to the first integrator's output, and the DAC nodes are parked at vcm, so the input
reaches vcm through Rin in series with R_dac1 and the second integrator's input. The differential impedance is then
224 kohm nominal. `pd` measures 236, 215 and 192 kohm at ss, tt and ff (0.24 V over the input current at 0.3 of full
scale, in the CI run of d932247 with the extracted core). A source behind a multiplexer must allow for this current while the converter sleeps.

## Area

| Block | Area (um2) | Source |
|---|---|---|
| ota1 | 43,739 | drawn, `signoff run signoff/core.toml` (LVS) |
| rnet1 | 42,562 | drawn, same run |

The other blocks are not drawn yet. The core's layout is below (ota1 left, rnet1 right).

![Core layout](core_layout.png)

## Performance

The rows of the specification, with the run that made each figure, are in the README. The block figures below come
from the same CI run on a clean clone of d932247 (`signoff run signoff/hursd2.toml`), read from each bench's log.
OTA1 and rnet1 are simulated from their extracted layout, the other blocks from their schematics.

| Figure | ss | tt | ff | Bench |
|---|---|---|---|---|
| OTA1 phase margin, differential / common mode (deg) | 77.8 / 71.6 | 76.7 / 67.0 | 73.0 / 62.2 | `pm1` |
| OTA1 unity-gain frequency in its integrator (MHz) | 19.1 | 25.0 | 32.2 | `pm1` |
| OTA1 supply current (uA) | 113 | 166 | 235 | `pm1` |
| OTA2 phase margin, differential / common mode (deg) | 81.0 / 79.3 | 80.8 / 78.3 | 78.7 / 76.6 | `pm2` |
| OTA2 supply current (uA) | 69 | 100 | 140 | `pm2` |
| Input noise, 20 Hz to 20 kHz, flicker included (uV rms) | 16.4 | 17.3 | 17.4 | `noise1` |
| OTA1 noise at its input, averaged over the band (nV/rtHz) | 25.7 | 25.9 | 25.3 | `noise1` |
| OTA1 input offset, sigma over 50 samples (mV) | | 0.81 | | `offset1` |
| Bias output current (uA) | 3.53 | 5.07 | 7.02 | `pm1` |
| Comparator decision time, 1 mV input (ns) | 3.93 | 2.47 | 1.82 | `comp` |
| Comparator kickback on x2 (mV) | 0.49 | 0.93 | 1.19 | `comp` |
| DAC pulse edge error (ns) | 0.024 | 0.012 | 0.020 | `dacdrv` |
| DAC1 charge width against the clock low time (ns) | 0.169 | 0.069 | 0.027 | `dacdrv` |
| Clock low-time change through the buffer (ns) | 0.006 | 0.002 | 0.005 | `dacdrv` |
| Power-down supply current (uA) | 0.0013 | 0.0017 | 0.040 | `pd` |
| Input current in power-down, 0.3 of full scale (uA) | 1.02 | 1.12 | 1.25 | `pd` |

The OTA1 offset reaches the input three times over, because R_dac1 = Rin/2 stays on the summing node. Over 8 fixed
mismatch samples of every device, the modulator's input-referred offset had a mean of 1.17 mV and a sigma of
2.81 mV (`make corners`, extracted core, from the corrected input estimate). The noise figures are estimates from
.noise, since ngspice has no periodic noise analysis, and the SNDR that the model will give rests on them. The
wake logic releases the integrators on the fifth rising clock edge after en, or on the sixth when en rises just
before the clock falls. The crossings of the operating ranges are recorded in doc/crossings.md.
