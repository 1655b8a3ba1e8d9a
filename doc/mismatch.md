# Mismatch

The datasheet states how far device mismatch moves the cell potential error, the comparator's offset and the transimpedance after trim. The main record below was made with the first comparator, and the comparator alone was recorded again after it was resized (last section). All three are recorded at the typical corner (tt, 27 C, 1.8 V, typical resistors and capacitors) over 30 mismatch samples. Sample N draws its mismatch with ngspice seed N, so the seeds are 1 to 30 for every bench.

- The potential bench holds the untrimmed macro at code 32 and reads WE - RE against VWEB - VSET at Rw 100 kOhm, 1 MOhm and 10 MOhm. It first checks the working state (benches/state.inc) and prints 1000 mV when VCM, the summing node or RE is off its target.
- The comparator bench (benches/cmp_offset_mc.sp) ramps the OUT/3 tap by 30 mV in 600 decisions, up and then down, through the T-network's divider strips and TREF through 10 kOhm, and prints the mean of both trips against TREF.
- The trim bench runs the SAR search with empstat_trim in d_cosim, loads the code that it finds and reads the transimpedance at 50 nA, 1 uA, 4 uA and 5 uA.

The rows are stretch rows of records/mismatch.toml (potential_error_sigma with statistic 3sigma, cmp_offset_sigma and transimpedance_sigma with statistic sigma), so they are printed and gate nothing.

## Run

The figures below were made on 2026-12-24, from 07:02 to 08:22 UTC, by `make mismatch` at commit 543e812, which runs

```
signoff sim -j 3 --out build/records/mismatch records/mismatch.toml potential_mismatch trim_mismatch cmp_offset_mc --samples 30
```

The figures come from the schematic, with the mirror and the control amplifier (ota) from their layout as extracted by Magic. The circuit is the one of the CI run of 7c3f7f7 (only the model, benches and documents changed between the two commits).

Trim samples 16, 17 and 18 failed in that run, because benches/trim.sh was edited while they ran (a change of its shell code only, to share its deck steps with the model bench). They were run again by hand with trim.sh as it stands at 7c3f7f7, in their own run folders with signoff's header and netlist for seeds 16 to 18, the same environment and ngspice's settings of signoff's runs in a .spiceinit. Every other sample is signoff's own. signoff printed:

```
row potential_error_sigma, measured on the schematic: -0.8962865 mV (no limit) at tt rw=100000.0, 3sigma of 30 samples; 6 values from -0.89629 to 2.3121
row cmp_offset_sigma, measured on the schematic: 3.105429 mV (no limit) at tt, sigma of 30 samples
```

## Results

The tables were printed by `python3 scripts/mismatch_table.py build/records/mismatch/spec` and copied here. Mean and sigma are taken over the samples. The worst is the largest value for the potential error, and the value farthest from its target for the others (100 kOhm, 0 mV or code 32).

| Figure | Samples | Mean | Sigma | Worst | Unit |
|---|---|---|---|---|---|
| Potential error, Rw 0.1 MOhm | 30 | 0.708 | 0.535 | 2.107 | mV |
| Potential error, Rw 1 MOhm | 30 | 0.511 | 0.355 | 1.573 | mV |
| Potential error, Rw 10 MOhm | 30 | 0.636 | 0.455 | 1.669 | mV |
| Transimpedance after trim at 50 nA | 30 | 94.1 | 24.1 | 153.7 | kOhm |
| Transimpedance after trim at 1 uA | 30 | 99.2 | 2.61 | 93.69 | kOhm |
| Transimpedance after trim at 4 uA | 30 | 99.3 | 2.32 | 95.3 | kOhm |
| Transimpedance after trim at 5 uA | 30 | 99.3 | 2.31 | 95.42 | kOhm |
| V(OUT) - V(VCM) at zero current, trimmed | 30 | -0.276 | 1.2 | 2.841 | mV |
| Trim code found | 30 | 30.9 | 3.76 | 25 |  |
| Comparator offset at the tap | 30 | 0.431 | 3.11 | 6.975 | mV |

Every potential sample was in the working state, and every trim sample gave a value with no reading from the transient fallback.

- The potential error stays under the specification's 3 mV in every sample (worst 2.11 mV at Rw 100 kOhm).
- The comparator's offset has a sigma of 3.1 mV at the tap. Through the OUT/3 divider that is 3 x 3.1 mV against the 0.4 V of the trim point, 2.3 % of R_T, and it is what spreads the trimmed transimpedance at 4 uA (sigma 2.32 %). Readings at 4 uA miss 98 to 102 kOhm in 11 of the 30 samples.
- At 50 nA the output offset at zero current (sigma 1.2 mV, from the TIA and the reference buffer) dominates. It is 0.24 % of the 0.5 V full scale, but 24 % of the 5 mV signal there, so a gain read at 50 nA spreads from 56 to 154 kOhm.

| Seed | Code | 50 nA / 1 uA / 4 uA / 5 uA (kOhm) | Zero-current output (mV) |
|---|---|---|---|
| 1 | 33 | 71.9 / 99.7 / 100.7 / 100.7 | -1.48 |
| 2 | 30 | 119.5 / 100.6 / 99.6 / 99.5 | 0.98 |
| 3 | 34 | 104.0 / 101.9 / 101.7 / 101.6 | 0.10 |
| 4 | 25 | 101.2 / 95.6 / 95.5 / 95.5 | 0.29 |
| 5 | 32 | 84.3 / 98.8 / 99.5 / 99.6 | -0.76 |
| 6 | 31 | 96.8 / 99.4 / 99.5 / 99.5 | -0.14 |
| 7 | 27 | 86.1 / 96.7 / 97.0 / 97.0 | -0.56 |
| 8 | 30 | 92.6 / 98.9 / 99.0 / 99.0 | -0.34 |
| 9 | 30 | 126.8 / 99.8 / 98.8 / 98.8 | 1.43 |
| 10 | 37 | 117.3 / 104.3 / 103.5 / 103.5 | 0.67 |
| 11 | 26 | 116.1 / 97.9 / 97.0 / 96.9 | 0.94 |
| 12 | 32 | 96.5 / 100.0 / 100.1 / 100.1 | -0.19 |
| 13 | 25 | 102.2 / 96.2 / 95.9 / 95.9 | 0.31 |
| 14 | 36 | 146.5 / 104.3 / 102.7 / 102.6 | 2.23 |
| 15 | 34 | 74.7 / 99.6 / 100.7 / 100.8 | -1.32 |
| 16 | 35 | 87.7 / 101.5 / 101.9 / 101.9 | -0.73 |
| 17 | 25 | 68.7 / 94.6 / 95.6 / 95.6 | -1.37 |
| 18 | 32 | 71.1 / 98.2 / 99.3 / 99.4 | -1.43 |
| 19 | 34 | 61.9 / 98.5 / 100.1 / 100.2 | -1.92 |
| 20 | 33 | 124.9 / 102.8 / 101.7 / 101.6 | 1.15 |
| 21 | 31 | 94.6 / 99.4 / 99.5 / 99.5 | -0.27 |
| 22 | 35 | 89.9 / 101.6 / 102.0 / 102.0 | -0.62 |
| 23 | 26 | 56.5 / 93.7 / 95.3 / 95.4 | -1.96 |
| 24 | 31 | 91.0 / 99.2 / 99.4 / 99.5 | -0.44 |
| 25 | 29 | 83.0 / 97.9 / 98.3 / 98.4 | -0.79 |
| 26 | 36 | 88.4 / 101.2 / 101.8 / 101.9 | -0.67 |
| 27 | 27 | 79.7 / 96.0 / 96.6 / 96.7 | -0.86 |
| 28 | 27 | 153.7 / 99.7 / 97.6 / 97.4 | 2.84 |
| 29 | 36 | 71.5 / 100.7 / 101.9 / 102.0 | -1.54 |
| 30 | 27 | 62.5 / 96.2 / 97.2 / 97.3 | -1.79 |

## Comparator after resizing

The comparator's input pair, latch and reset devices were then resized (doc/failures.md, Bias and comparator). Its offset over the same 30 seeds, from

```
signoff sim records/mismatch.toml cmp_offset_mc --corner tt --samples 30 -j 3 --out build/records/cmpmc30b
```

on 2026-12-24 at 10:56 UTC, in a worktree of 7c3f7f7 with the new cmp.sch (committed as c1b05df):

| Figure | Samples | Mean | Sigma | Least | Greatest | Unit |
|---|---|---|---|---|---|---|
| Comparator offset at the tap | 30 | 0.009 | 0.676 | -1.325 | 1.275 | mV |

signoff printed `row cmp_offset_sigma, measured on the schematic: 0.6757957 mV (no limit) at tt, sigma of 30 samples`. Its share of R_T after trim is 3 x 0.676 mV / 0.4 V, 0.51 % sigma, against 2.3 % before. The trim and potential records above were not run again with the new comparator (the trim record takes about 75 minutes on three cores), so the spread of the trimmed transimpedance with it is not measured yet.
