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
(about 136 to 168 kohm from ff to ss, scaled from the power-down measurement below). In power-down the reset
switches join each summing node to the first integrator's output, and the DAC nodes are parked at vcm, so the input
reaches vcm through Rin in series with R_dac1 and the second integrator's input. The differential impedance is then
224 kohm nominal. `pd` measures 235, 214 and 191 kohm at ss, tt and ff (0.24 V over the input current at 0.3 of full
scale, schematic). A source behind a multiplexer must allow for this current while the converter sleeps.

## Area

| Block | Area (um2) | Source |
|---|---|---|
| ota1 | 43,739 | drawn, `signoff run signoff/core.toml` (LVS) |
| rnet1 | 42,562 | drawn, same run |

The other blocks are not drawn yet. The core's layout is below (ota1 left, rnet1 right).

![Core layout](core_layout.png)

## Performance

The rows of the specification, with the run that made each figure, are in the README. The block figures below
come from the schematic, in the block testbenches named beside them (`signoff sim signoff/hursd2.toml BENCH
--corner C`) or in block decks run while designing.

| Figure | ss | tt | ff | Source |
|---|---|---|---|---|
| OTA1 phase margin, differential / common mode (deg) | 84.6 / 76.4 | 83.6 / 73.4 | 80.0 / 69.9 | `pm1` |
| OTA1 unity-gain frequency in its integrator (MHz) | 21.1 | 27.6 | 35.9 | `pm1` |
| OTA1 supply current (uA) | 114 | 166 | 233 | `pm1` |
| OTA2 phase margin, differential / common mode (deg) | 80.9 / 79.3 | 80.7 / 78.3 | 78.7 / 76.6 | `pm2` |
| OTA2 supply current (uA) | 69 | 100 | 140 | `pm2` |
| OTA1 input noise, 20 Hz to 20 kHz average, flicker included (nV/rtHz) | 24.6 | 24.8 | 24.3 | block deck, .noise |
| OTA1 input offset, sigma over 50 samples (mV) | | 0.86 | | `offset1` |
| Bias output current (uA) | 3.5 | 5.1 | 7.0 | `bias_start` |
| Comparator decision time, 1 mV input (ns) | 3.90 | 2.46 | 1.82 | block deck |
| DAC pulse edge error (ns) | 0.020 | 0.006 | 0.023 | `dacdrv` |
| Clock low-time change through the buffer (ns) | 0.005 | 0.006 | 0.006 | `dacdrv` |

The OTA1 offset reaches the input three times over, because R_dac1 = Rin/2 stays on the summing node, so the
input-referred offset of the modulator has a sigma of about 2.6 mV from OTA1 alone. The noise figures are
estimates from .noise, since ngspice has no periodic noise analysis. The wake logic releases the integrators on
the fifth rising clock edge after en, or on the sixth when en rises just before the clock falls.
