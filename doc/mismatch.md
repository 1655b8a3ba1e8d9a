# Mismatch

The datasheet states how far device mismatch moves the cell potential error, the comparator's offset and the transimpedance after trim. All three are recorded at the typical corner (tt, 27 C, 1.8 V, typical resistors and capacitors) over 30 mismatch samples. Sample N draws its mismatch with ngspice seed N, so the seeds are 1 to 30 for every bench.

- The potential bench holds the untrimmed macro at code 32 and reads WE - RE against VWEB - VSET at Rw 100 kOhm, 1 MOhm and 10 MOhm. It first checks the working state (benches/state.inc) and prints 1000 mV when VCM, the summing node or RE is off its target.
- The comparator bench (benches/cmp_offset_mc.sp) ramps the OUT/3 tap by 30 mV in 600 decisions, up and then down, through the T-network's divider strips and TREF through 10 kOhm, and prints the mean of both trips against TREF.
- The trim bench runs the SAR search with empstat_trim in d_cosim, loads the code that it finds and reads the transimpedance at 50 nA, 1 uA, 4 uA and 5 uA.

The rows are stretch rows of records/mismatch.toml (potential_error_sigma with statistic 3sigma, cmp_offset_sigma and transimpedance_sigma with statistic sigma), so they are printed and gate nothing.

## Run

The figures below were made on 2026-12-24, from 15:13 to 17:11 UTC, by `make mismatch` at commit a6ca99f, which runs

```
signoff sim -j 3 --out build/records/mismatch records/mismatch.toml potential_mismatch trim_mismatch cmp_offset_mc --samples 30
```

The figures come from the schematic, with the mirror and the control amplifier (ota) from their layout as extracted by Magic. The comparator is the resized one (doc/failures.md, Bias and comparator). Every sample is signoff's own. signoff printed:

```
row potential_error_sigma, measured on the schematic: -0.8962865 mV (no limit) at tt rw=100000.0, 3sigma of 30 samples; 6 values from -0.89629 to 2.3121
row transimpedance_sigma, measured on the schematic: 24.57004 kOhm (no limit) at tt, sigma of 30 samples
row cmp_offset_sigma, measured on the schematic: 0.6757957 mV (no limit) at tt, sigma of 30 samples
```

transimpedance_sigma is taken over each sample's reading farthest from 100 kOhm, which is the one at 50 nA in every sample.

## Results

The tables were printed by `python3 scripts/mismatch_table.py build/records/mismatch/spec` and copied here. Mean and sigma are taken over the samples. The worst is the largest value for the potential error, and the value farthest from its target for the others (100 kOhm, 0 mV or code 32).

| Figure | Samples | Mean | Sigma | Worst | Unit |
|---|---|---|---|---|---|
| Potential error, Rw 0.1 MOhm | 30 | 0.708 | 0.535 | 2.107 | mV |
| Potential error, Rw 1 MOhm | 30 | 0.511 | 0.355 | 1.573 | mV |
| Potential error, Rw 10 MOhm | 30 | 0.636 | 0.455 | 1.669 | mV |
| Transimpedance after trim at 50 nA | 30 | 94.8 | 24.6 | 159.1 | kOhm |
| Transimpedance after trim at 1 uA | 30 | 100 | 1.78 | 103.8 | kOhm |
| Transimpedance after trim at 4 uA | 30 | 100 | 1.21 | 102.7 | kOhm |
| Transimpedance after trim at 5 uA | 30 | 100 | 1.18 | 102.6 | kOhm |
| V(OUT) - V(VCM) at zero current, trimmed | 30 | -0.28 | 1.22 | 2.984 | mV |
| Trim code found | 30 | 32.2 | 1.72 | 35 |  |
| Comparator offset at the tap | 30 | 0.00917 | 0.676 | -1.325 | mV |

Every potential sample was in the working state, and no reading of a trim sample came from the transient fallback.

- The potential error stays under the specification's 3 mV in every sample (worst 2.11 mV at Rw 100 kOhm).
- The comparator's offset has a sigma of 0.68 mV at the tap. Through the OUT/3 divider that is 3 x 0.68 mV against the 0.4 V of the trim point, 0.51 % of R_T.
- The trimmed transimpedance at 4 uA has a sigma of 1.21 %, more than the comparator's share. The rest, about 1.1 % in quadrature, is not separated by this record. The trim point's other terms are the OUT/3 divider's ratio and VCM against twice TREF. Readings at 4 uA miss 98 to 102 kOhm in 2 of the 30 samples (seeds 2 and 10, 102.7 and 102.3 kOhm). At 1 uA 8 samples miss, because the output offset below adds to the reading there: over the 30 samples, the 1 uA reading less the 4 uA reading follows the zero-current output at 0.77 kOhm a millivolt (correlation 0.99, a straight-line fit over the seed table below), close to the 0.75 kOhm that 1/1 uA - 1/4 uA gives.
- At 50 nA the output offset at zero current (sigma 1.22 mV, from the TIA and the reference buffer) dominates. It is 0.24 % of the 0.5 V full scale, but 24 % of the 5 mV signal there, so a gain read at 50 nA spreads from 57 to 159 kOhm.

| Seed | Code | 50 nA / 1 uA / 4 uA / 5 uA (kOhm) | Zero-current output (mV) |
|---|---|---|---|
| 1 | 33 | 71.9 / 99.7 / 100.7 / 100.7 | -1.48 |
| 2 | 35 | 123.8 / 103.8 / 102.7 / 102.6 | 1.04 |
| 3 | 33 | 103.4 / 101.3 / 101.0 / 101.0 | 0.10 |
| 4 | 30 | 104.6 / 98.7 / 98.6 / 98.6 | 0.31 |
| 5 | 31 | 83.9 / 98.1 / 98.9 / 98.9 | -0.75 |
| 6 | 30 | 96.2 / 98.8 / 98.9 / 98.9 | -0.14 |
| 7 | 32 | 88.5 / 99.8 / 100.1 / 100.1 | -0.60 |
| 8 | 32 | 93.6 / 100.0 / 100.2 / 100.2 | -0.35 |
| 9 | 32 | 128.8 / 101.1 / 100.1 / 100.0 | 1.46 |
| 10 | 35 | 115.8 / 103.0 / 102.3 / 102.2 | 0.66 |
| 11 | 34 | 123.0 / 103.0 / 102.0 / 101.9 | 1.04 |
| 12 | 29 | 94.8 / 98.2 / 98.2 / 98.2 | -0.19 |
| 13 | 32 | 107.1 / 100.6 / 100.2 / 100.2 | 0.34 |
| 14 | 33 | 143.2 / 102.4 / 100.8 / 100.7 | 2.15 |
| 15 | 32 | 74.0 / 98.4 / 99.5 / 99.6 | -1.29 |
| 16 | 32 | 86.3 / 99.6 / 100.0 / 100.0 | -0.71 |
| 17 | 32 | 70.6 / 98.9 / 99.9 / 99.9 | -1.50 |
| 18 | 34 | 71.6 / 99.4 / 100.6 / 100.7 | -1.46 |
| 19 | 31 | 61.4 / 96.7 / 98.2 / 98.4 | -1.86 |
| 20 | 29 | 121.2 / 100.3 / 99.2 / 99.1 | 1.09 |
| 21 | 33 | 95.7 / 100.6 / 100.7 / 100.7 | -0.27 |
| 22 | 35 | 89.9 / 101.6 / 102.0 / 102.0 | -0.62 |
| 23 | 33 | 57.2 / 97.8 / 99.5 / 99.7 | -2.14 |
| 24 | 33 | 92.0 / 100.4 / 100.7 / 100.7 | -0.45 |
| 25 | 34 | 85.1 / 100.9 / 101.4 / 101.5 | -0.84 |
| 26 | 30 | 85.7 / 97.6 / 98.2 / 98.2 | -0.63 |
| 27 | 34 | 82.4 / 100.2 / 100.9 / 100.9 | -0.94 |
| 28 | 31 | 159.1 / 102.3 / 100.1 / 99.9 | 2.98 |
| 29 | 33 | 70.7 / 98.9 / 100.1 / 100.2 | -1.49 |
| 30 | 30 | 63.1 / 98.0 / 99.1 / 99.1 | -1.86 |

## First comparator

The first comparator (an lvt input pair of 16/2 um) was recorded by the same command on 2026-12-24 from 07:02 to 08:22 UTC, in an earlier tree with the same circuit apart from the comparator (commit 25f8283 holds that comparator). Three of its trim samples were run again by hand, because benches/trim.sh was edited while they ran. Its offset had a sigma of 3.1 mV at the tap, 2.3 % of R_T. The trimmed transimpedance at 4 uA had a sigma of 2.32 %, and 11 of the 30 samples read outside 98 to 102 kOhm there. The trim codes spread from 25 to 37 (sigma 3.76), against 29 to 35 (sigma 1.72) now. The potential figures were the same as above, and the zero-current output had a sigma of 1.2 mV.

## Blocks at the trim point

The search ends where the comparator's two inputs meet, so R_T I = TREF + 3 V_c - 3 eps TREF - e - V_o at the trim point (the plan, "Trim under mismatch"). Besides the comparator's V_c, three block errors enter it, and each is held by design to a sigma in the plan's budget:

- e, V(VCM) less twice TREF, from the reference buffer's pair, loads and string;
- eps, the OUT/3 divider's ratio error against one third;
- V_o, the TIA's output V(OUT) - V(VCM) at zero current, its input offset times the noise gain of about 1.74 at code 32.

The bench (benches/blocks_mc.sp) holds the bias cell, the reference buffer with TREF through 10 kOhm, the TIA (tia_amp and tnet) at code 32 and the comparator on the tap. At zero current in operation it reads e and V_o, and in trim mode at 4 uA it reads the ratio of the tap to OUT. It checks the working state first and prints 1000 when the summing node or VCM is off its target; no sample needed that. Each figure is a stretch row of records/blocks.toml with statistic sigma over the seeds 1 to 30 at tt. Every block of this bench is simulated from its schematic.

### Runs

Both runs are `make mismatch_blocks`, which runs

```
signoff sim -j 2 --out build/records/blocks records/blocks.toml blocks_mc --corner tt --samples 30
```

- Before: commit ebc5e48, which adds the bench to the sizes of 06d5044, on 2026-12-24 at 22:24 UTC.
- After: commit 14f2696, on 2026-12-24 at 23:21 UTC.

Mean, sigma and worst (the value farthest from zero) are taken over the 30 samples from each run's logs. A millivolt of e or V_o costs 0.25 % of R_T, and 0.1 % of ratio error 0.3 %.

| Figure | Budget, sigma | Before: mean, sigma, worst | After: mean, sigma, worst | Unit | After, share of R_T |
|---|---|---|---|---|---|
| e, VCM less twice TREF | 1 | 0.29, 2.92, -5.72 | 0.02, 0.78, -1.44 | mV | 0.19 % |
| eps, OUT/3 ratio error | 0.05 | 0.000, 0.033, -0.064 | 0.008, 0.027, 0.064 | % | 0.08 % |
| V_o, output at zero current | 0.5 | 0.27, 1.02, 2.57 | -0.07, 0.42, -1.14 | mV | 0.10 % |

Before, e alone was 0.73 % of R_T, V_o 0.26 % and eps 0.10 %. With the comparator's 0.51 %, these add to 0.93 % in quadrature, which accounts for most of the 1.21 % of the trimmed transimpedance at 4 uA in the record above.

### Sizes

| Block | Before | After |
|---|---|---|
| Reference buffer pair (pfet_01v8_lvt) | 16/8 um | 256/10 um |
| Reference buffer loads, sink (nfet_01v8) | 8/8, 16/8 um | 20/20, 40/20 um |
| Reference buffer compensation | 3.6 pF, 19.5 kOhm | 7.2 pF, 65 kOhm, 4.6 pF across the upper string unit |
| TIA pair (nfet_01v8_lvt) | 120/8 um | 288/8 um |
| TIA loads (pfet_01v8_lvt, 16/8 um) | plain | 220 kOhm in each source and each drain, bulk at the source |
| TIA zero-nulling resistor | 6.5 kOhm | 26 kOhm |
| OUT/3 divider | three 0.9 MOhm strips | three 0.9 MOhm units of four interleaved segments, 2770 um2 a unit |

The string of the reference buffer (two 400 kOhm units of 1230 um2) is unchanged and gives about 0.33 mV of e. The divider keeps its area, which already gives a ratio sigma near 0.03 %. Its segments are for the layout, where they are placed A B C A B C with end dummies.
