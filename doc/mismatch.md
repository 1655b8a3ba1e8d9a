# Mismatch

The datasheet states how far device mismatch moves the cell potential error and the transimpedance after trim. Both are recorded at the typical corner (tt, 27 C, 1.8 V, typical resistors and capacitors) over 30 mismatch samples. Sample N draws its mismatch with ngspice seed N, so the seeds are 1 to 30, the same for both benches.

- The potential bench holds the untrimmed macro at code 32 and reads WE - RE against VWEB - VSET at Rw 100 kOhm, 1 MOhm and 10 MOhm. It first checks the working state and prints 1000 mV when VCM, the summing node or RE is more than 5 mV off its target.
- The trim bench runs the SAR search with empstat_trim in d_cosim, loads the code that it finds and reads the transimpedance at 50 nA, 1 uA, 4 uA and 5 uA. Its figure rt_kohm is the reading farthest from 100 kOhm.

Both rows are stretch rows of records/mismatch.toml (potential_error_sigma with statistic 3sigma, transimpedance_sigma with statistic sigma), so they are printed and gate nothing. Their benches potential_mismatch and trim_mismatch run the same deck and command as potential and trim, under their own names so that no other row runs with them.

## Run

The figures below were made on 2026-12-24, from 03:23:16 to 04:59:33 UTC, by

```
signoff sim -j 2 --out build/records/mismatch records/mismatch.toml trim_mismatch potential_mismatch
```

which is `make mismatch` with two ngspice runs at a time in place of three, because the crossings held the third. The rows carry samples = 30 themselves, so the command needs no `--samples`. The figures come from the schematic, with the mirror and the control amplifier (ota) from their layout as extracted by Magic. The 90 potential runs took about a minute in all and the 30 trim runs took the rest, about 6 minutes a sample on one core.

This run predates three changes made later the same day: the WE driver's cascoded load mirror, the reference buffer's wider sink and a state check whose VCM window grew from 5 to 20 mV (doc/failures.md). The record was not run again after them, so the eight potential samples that failed the 5 mV window below would now be judged, and the figures may move slightly.

signoff printed:

```
row potential_error_sigma, measured on the schematic: -902.4606 mV (no limit) at tt rw=100000.0, 3sigma of 30 samples; 6 values from -902.46 to 1170.4
row transimpedance_sigma, measured on the schematic: 18.34098 kOhm (no limit) at tt, sigma of 30 samples
```

## Results

Mean, sigma and worst are taken over the samples with a value. The worst is the largest value for the potential error, and the value farthest from the target for the others (100 kOhm, 0 mV or code 32).

| Figure | Samples | Mean | Sigma | Worst | Unit |
|---|---|---|---|---|---|
| Potential error, Rw 100 kOhm | 26 | 0.759 | 0.576 | 2.26 | mV |
| Potential error, Rw 1 MOhm | 28 | 0.567 | 0.404 | 1.69 | mV |
| Potential error, Rw 10 MOhm | 28 | 0.689 | 0.538 | 1.87 | mV |
| Potential error, all three Rw | 82 | 0.67 | 0.509 | 2.26 | mV |
| Transimpedance after trim, farthest reading (rt_kohm) | 30 | 97.8 | 18.3 | 140 | kOhm |
| Transimpedance after trim at 50 nA | 30 | 98 | 18.3 | 140 | kOhm |
| Transimpedance after trim at 1 uA | 30 | 99.8 | 3.14 | 107.2 | kOhm |
| Transimpedance after trim at 4 uA | 30 | 99.8 | 2.95 | 105.8 | kOhm |
| Transimpedance after trim at 5 uA | 30 | 99.8 | 2.94 | 105.7 | kOhm |
| V(OUT) - V(VCM) at zero current, trimmed | 30 | -0.102 | 0.89 | -1.77 | mV |
| Trim code found | 30 | 31.5 | 4.64 | 24 |  |
| V(VCM) - 2 x V(TREF), Rw 1 MOhm | 30 | -0.569 | 2.8 | -6.09 | mV |

## Failed samples

The potential bench found no working state in these samples, because V(VCM) - 2 x V(TREF) lay beyond its 5 mV window. In each of them the summing node was within 0.9 mV of VCM, the operating point converged by gmin stepping without the transient fallback, and the sensor current was within 0.4 % of its nominal value. The bench prints 1000 mV there, and that value is counted in signoff's 3sigma above but left out of the table.

- Seed 5: Rw 100 kOhm (VCM +5.57 mV).
- Seed 13: Rw 100 kOhm (VCM -5.14 mV), Rw 1 MOhm (VCM -5.95 mV), Rw 10 MOhm (VCM -6.03 mV).
- Seed 18: Rw 100 kOhm (VCM -5.28 mV), Rw 1 MOhm (VCM -6.09 mV), Rw 10 MOhm (VCM -6.17 mV).
- Seed 23: Rw 100 kOhm (VCM +5.43 mV).

Every trim sample gave a value, with no reading from the transient fallback.

With mismatch, 28 of the 30 trims miss the 98 to 102 kOhm of the binding row with their farthest reading, and only seeds 6 and 25 lie within it. In most samples the 50 nA reading sets the figure, since an output offset of about 1 mV is 20 % of the 5 mV signal there. Readings from 1 to 5 uA miss the range in 19 samples (seeds 1, 2, 3, 5, 8, 11, 12, 15, 16, 18, 19, 20, 21, 22, 23, 24, 28, 29, 30).

| Seed | Code | rt_kohm | 50 nA / 1 uA / 4 uA / 5 uA (kOhm) | Zero-current output (mV) |
|---|---|---|---|---|
| 1 | 36 | 97.2 | 97.2 / 102.7 / 102.8 / 102.8 | -0.306 |
| 2 | 35 | 120.3 | 120.3 / 104 / 103 / 103 | 0.843 |
| 3 | 29 | 77 | 77 / 97.6 / 98.2 / 98.2 | -1.09 |
| 4 | 33 | 74.1 | 74.1 / 99.2 / 100.3 / 100.3 | -1.33 |
| 5 | 39 | 110 | 110 / 104.2 / 104.1 / 104.1 | 0.313 |
| 6 | 30 | 98.8 | 100.4 / 98.9 / 98.8 / 98.8 | 0.0737 |
| 7 | 34 | 78 | 78 / 100.4 / 101.2 / 101.2 | -1.19 |
| 8 | 40 | 140 | 140 / 107.2 / 105.8 / 105.7 | 1.72 |
| 9 | 30 | 104 | 104 / 98.7 / 98.6 / 98.6 | 0.281 |
| 10 | 32 | 87.3 | 87.3 / 100.1 / 100.4 / 100.4 | -0.685 |
| 11 | 35 | 102.6 | 101.8 / 102.6 / 102.3 / 102.3 | -0.0543 |
| 12 | 27 | 122.2 | 122.2 / 98.4 / 97.4 / 97.4 | 1.25 |
| 13 | 32 | 123.9 | 123.9 / 101.4 / 100.5 / 100.4 | 1.17 |
| 14 | 32 | 104.9 | 104.9 / 100 / 99.9 / 99.9 | 0.253 |
| 15 | 40 | 119 | 119 / 105.7 / 105.3 / 105.2 | 0.702 |
| 16 | 25 | 108.8 | 108.8 / 96.7 / 96.1 / 96 | 0.63 |
| 17 | 31 | 108.3 | 108.3 / 100.1 / 99.7 / 99.6 | 0.422 |
| 18 | 28 | 103.2 | 103.2 / 97.7 / 97.5 / 97.5 | 0.289 |
| 19 | 25 | 95.3 | 101.2 / 95.4 / 95.3 / 95.3 | 0.308 |
| 20 | 24 | 106.1 | 106.1 / 96.3 / 95.7 / 95.6 | 0.5 |
| 21 | 36 | 84.8 | 84.8 / 102.2 / 102.7 / 102.7 | -0.923 |
| 22 | 26 | 64.7 | 64.7 / 94.8 / 95.9 / 95.9 | -1.59 |
| 23 | 31 | 83.7 | 83.7 / 97.9 / 98.6 / 98.7 | -0.75 |
| 24 | 36 | 83.4 | 83.4 / 101.8 / 102.4 / 102.4 | -0.975 |
| 25 | 30 | 98.4 | 98.4 / 98.8 / 98.7 / 98.7 | -0.0268 |
| 26 | 34 | 87.7 | 87.7 / 100.1 / 100.7 / 100.8 | -0.652 |
| 27 | 35 | 93.7 | 93.7 / 101.5 / 101.8 / 101.8 | -0.415 |
| 28 | 29 | 63.2 | 63.2 / 96.6 / 97.9 / 98 | -1.77 |
| 29 | 24 | 78 | 78 / 94.2 / 94.8 / 94.9 | -0.853 |
| 30 | 26 | 114.1 | 114.1 / 98.4 / 97.5 / 97.4 | 0.812 |
