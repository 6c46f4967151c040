# Crossings of the operating ranges

The three sign-off corners put slow transistors with cold and fast with hot. The specification's ranges allow four
more crossings, and each block's shortest bench and the whole modulator at ±0.5 of full scale were run there once
with `make crossings` (`signoff sim benches/crossings.toml BENCH --corner ...`) at commit b625af4, with the
comparator bench at the 100 ps step limit it had then. OTA1 and rnet1 are simulated from their extracted layout,
every other block from its schematic. Every bench ran, and every figure met its row.

Since then the comparator bench limits its step to 100 ps only around each decision and the DAC driver bench takes
its thresholds from gate ramps inside the transient (doc/design_notes.md, "Comparator and DAC driver bench run
time"). Both were run again at every corner and crossing where CI runs them (tt, ss, ff, the two hot crossings and
the two cold ones), and every figure met its row. The table below is still the record of b625af4.

| Crossing | Process | vdd (V) | T (C) | res, cap |
|---|---|---|---|---|
| ff_hot_lowvdd | ff | 1.7 | 85 | low |
| ss_hot | ss | 1.7 | 85 | high |
| ss_cold_fastrc | ss | 1.7 | -40 | low |
| ff_cold_slowrc | ff | 1.9 | -40 | high |

| Figure | Limit | ff_hot_lowvdd | ss_hot | ss_cold_fastrc | ff_cold_slowrc |
|---|---|---|---|---|---|
| Bias start-up error (%) | ≤ 1 | 0.0078 | 0.018 | 0.00016 | 0.029 |
| OTA1 phase margin, differential (deg) | ≥ 55 | 71.6 | 77.4 | 72.1 | 81.4 |
| OTA1 phase margin, common mode (deg) | ≥ 55 | 62.5 | 69.0 | 66.1 | 71.4 |
| OTA1 output common-mode error (mV) | ≤ 50 | 1.7 | 7.0 | 21.8 | 7.2 |
| OTA2 phase margin, differential (deg) | ≥ 55 | 77.1 | 81.3 | 77.1 | 83.3 |
| OTA2 phase margin, common mode (deg) | ≥ 55 | 76.2 | 79.2 | 76.9 | 80.1 |
| OTA2 output common-mode error (mV) | ≤ 50 | 6.7 | 11.9 | 28.9 | 12.8 |
| DAC pulse edge error (ns) | ≤ 0.1 | 0.055 | 0.024 | 0.022 | 0.013 |
| Clock low-time change (ns) | ≤ 0.05 | 0.0014 | 0.0077 | 0.0053 | 0.0093 |
| DAC1 charge width error (ns) | ≤ 0.25 | 0.095 | 0.164 | 0.158 | 0.014 |
| Comparator decision time at 1 mV (ns) | ≤ 10 | 2.14 | 3.07 | 3.73 | 2.32 |
| Smallest comparator input resolved (uV) | ≤ 10 | 1 | 1 | 1 | 1 |
| Comparator kickback (mV) | ≤ 5 | 1.09 | 0.78 | 0.62 | 0.79 |
| Input noise, 20 Hz to 20 kHz (uV rms, .noise estimate) | ≤ 20 | 17.5 | 19.4 | 14.8 | 16.3 |
| OTA1 noise share (nV/rtHz, .noise estimate) | ≤ 34 | 25.6 | 26.8 | 24.4 | 24.8 |
| Density error at -0.5 / +0.5 of full scale | ≤ 0.02 | 0.0078 / 0.0078 | 0 / 0 | 0.0078 / 0.0078 | 0 / 0 |
| Wake-up time (us) | ≤ 2 | 0.36 | 0.56 | 0.36 | 0.56 |
| Active power (mW) | | 0.64 | 0.48 | 0.46 | 0.41 |

The corrected input estimate of the eight `mod` runs lies within 3.4e-4 of full scale of the applied input
(worst at ss_cold_fastrc, +0.5), which bounds the DAC gain error there to about 0.07 %.

Two things failed on the way, and both were bench faults rather than circuit faults. The DAC driver bench swept the
switch thresholds in 2 mV steps over the whole deck, and at ff_cold_slowrc every sweep point needed gmin stepping,
so the run passed 10 minutes. It now sweeps in 10 mV steps, which moved the thresholds by 0.1 mV at tt. The
comparator bench at a 1 ns step limit, tried to save run time, took one 1 mV input the wrong way at ff_cold_slowrc
and printed no figure, so it stays at 100 ps.

The hot crossings also stand as `hot_*` rows on ss and ff in `signoff/hursd2.toml`, and the cold ones as the
corners of `signoff/crossing.toml`, so CI holds the short benches at all four. The modulator runs at the crossings
are kept out of CI for their run time.
