# Crossings of the operating ranges

The three sign-off corners put slow transistors with cold and fast with hot. The specification's ranges allow four
more crossings, and each block's shortest bench and the whole modulator at ±0.5 of full scale were run there once
with `make crossings` (`signoff sim benches/crossings.toml BENCH --corner ...`), on a fresh clone of commit bb2e5e1
with an empty HOME. OTA1, OTA2, rnet1, rnet2 and the comparator are simulated from their extracted layouts, the
bias, DAC driver, clock buffer and wake logic from their schematics. Every bench ran. Every figure met its row
except the comparator's smallest resolved input, which the drawn comparator misses at three of the four crossings
(see below). The run took 1265 s of wall time and 4467 s of CPU on five CPUs.

| Crossing | Process | vdd (V) | T (C) | res, cap |
|---|---|---|---|---|
| ff_hot_lowvdd | ff | 1.7 | 85 | low |
| ss_hot | ss | 1.7 | 85 | high |
| ss_cold_fastrc | ss | 1.7 | -40 | low |
| ff_cold_slowrc | ff | 1.9 | -40 | high |

| Figure | Limit | ff_hot_lowvdd | ss_hot | ss_cold_fastrc | ff_cold_slowrc |
|---|---|---|---|---|---|
| Bias start-up error (%) | ≤ 1 | 0.00878 | 0.0185 | 0.000133 | 0.0420 |
| OTA1 phase margin, differential (deg) | ≥ 55 | 73.9 | 79.3 | 74.5 | 83.2 |
| OTA1 phase margin, common mode (deg) | ≥ 55 | 61.5 | 68.4 | 65.4 | 70.9 |
| OTA1 output common-mode error (mV) | ≤ 50 | 1.75 | 6.99 | 21.8 | 7.22 |
| OTA2 phase margin, differential (deg) | ≥ 55 | 71.4 | 75.6 | 70.4 | 78.5 |
| OTA2 phase margin, common mode (deg) | ≥ 55 | 69.4 | 73.6 | 70.4 | 75.2 |
| OTA2 output common-mode error (mV) | ≤ 50 | 0.321 | 4.16 | 18.8 | 5.12 |
| DAC pulse edge error (ns) | ≤ 0.1 | 0.0533 | 0.0215 | 0.0279 | 0.0145 |
| Clock low-time change (ns) | ≤ 0.05 | 0.00199 | 0.00702 | 0.0126 | 0.00698 |
| DAC1 charge width error (ns) | ≤ 0.25 | 0.0868 | 0.150 | 0.161 | 0.0257 |
| Comparator decision time at 1 mV (ns) | ≤ 10 | 4.92 | 7.30 | 9.45 | 4.50 |
| Smallest comparator input resolved (uV) | ≤ 10 | 10.0 | 100 | 100 | 100 |
| Comparator kickback (mV) | ≤ 5 | 1.20 | 0.480 | 0.0834 | 1.11 |
| Input noise, 20 Hz to 20 kHz (uV rms, .noise estimate) | ≤ 20 | 17.5 | 19.4 | 14.8 | 16.3 |
| OTA1 noise share (nV/rtHz, .noise estimate) | ≤ 34 | 25.6 | 26.8 | 24.4 | 24.8 |
| Density error at -0.5 / +0.5 of full scale | ≤ 0.02 | 0.00781 / 0 | 0 / 0 | 0 / 0 | 0 / 0.00781 |
| Model against transistors, density gap at -0.5 / +0.5 | ≤ 0.02 | 0.00781 / 0 | 0.00781 / 0.00781 | 0 / 0.00781 | 0.00781 / 0.0156 |
| Corrected estimate less the input at -0.5 / +0.5 (1e-3 of full scale) | ±2.5 | 0.186 / -0.0347 | 0.216 / -0.0196 | 0.179 / -0.103 | 0.0632 / -0.198 |
| Wake-up time (us) | ≤ 2 | 0.365 | 0.560 | 0.365 | 0.560 |
| Active power (mW) |  | 0.645 | 0.482 | 0.464 | 0.414 |

The extracted comparator decides 100 uV correctly at ss_hot and both cold crossings but not 10 uV, because about 7
uV of built-in offset is left by its wiring (doc/design_notes.md, "Comparator drawn"). That row is on the pending
list with its best figure. Its decision at 1 mV stays under 10 ns everywhere, 9.45 ns at ss_cold_fastrc being the
slowest. The corrected input estimate of the eight `mod` runs lies within 2.2e-4 of full scale of the applied
input (ss_hot, -0.5).

Against the record of b625af4 (OTA1 and rnet1 drawn, the other blocks schematic), the drawn OTA2 and rnet2 took 3
to 7 deg off OTA2's margins (common mode 76.2 to 69.4 deg at ff_hot_lowvdd), and the resized comparator made the
decision 2 to 6 ns slower than the schematic's and the active power 0.005 mW higher at most.

The hot crossings also stand as `hot_*` rows on ss and ff in `signoff/hursd2.toml`, and the cold ones as the
corners of `signoff/crossing.toml`, so CI holds the short benches at all four. The modulator runs at the crossings
are kept out of CI for their run time.
