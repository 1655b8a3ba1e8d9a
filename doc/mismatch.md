# Mismatch

The trim absorbs every error of its trim point as a gain error, so device mismatch sets how well one production trim holds. We record it at the typical corner (tt, 27 C, 1.8 V, typical resistors and capacitors) over 30 samples. Sample N draws its mismatch with ngspice seed N. ngspice draws each kit device's mismatch in the order in which the deck instantiates it, so a seed gives the same devices the same draws only in decks that place the same cells in the same order. Every whole-macro deck therefore instantiates the macro before any other kit device (trim_search, trim_read, model_seed).

## Trim under mismatch

At the trim point R_T I = TREF + 3 V_c - 3 eps TREF - e - V_o (the plan, "Trim under mismatch"), with V_c the comparator's offset at the tap, eps the OUT/3 divider's ratio error, e the reference buffer's error and V_o the output at zero current. The design now holds each term as follows:

- V_c is cancelled by two searches, the second with the comparator's inputs swapped behind their networks, and the mean is applied with the half-LSB branch as a seventh bit. The swap switches are 10/0.15 um (doc/failures.md, Swap switches).
- e, eps and V_o are held by the reference buffer's, the divider's and the TIA's sizes (Blocks at the trim point, below).
- What is left of V_o is read by the tester at zero current with the code applied, and the host subtracts it.

### Block shares

Each block's share comes from the block-share bench (benches/trim_share.sh, records/share.toml, `make mismatch_shares`). At each seed it switches the kit's mismatch off everywhere except inside one cell, so that cell keeps the seed's draws. It then reads the tap and the readout in trim mode at codes 32 and 33 with the tester's 4 uA, and the readout in operation at 4 uA through Rw 125 kOhm. R_T at 4 uA after trim is taken at the code, treated as continuous, where the tap meets TREF plus the comparator's term. The comparator's term comes from its own deck (cmp_offset_mc) with only the comparator's mismatch: its offset with the inputs in place for the single search, and the mean of both positions for the two searches. The zero-current output is read in operation at code 32. Every figure is from the schematic, with the mirror and the control amplifier extracted. Sigma over 30 samples:

| Block | R_T at 4 uA, before | R_T at 4 uA, after | Zero-current output, before | Zero-current output, after |
|---|---|---|---|---|
| Comparator | 1.39 % | 0.021 % | | |
| Reference buffer | 0.65 % | 0.21 % | 0.00003 mV | 0.00001 mV |
| T-network and OUT/3 divider | 0.081 % | 0.115 % | 0.00002 mV | 0.00001 mV |
| TIA amplifier | 0.001 % | 0.0004 % | 1.22 mV | 0.39 mV |
| Mirror | 0.002 % | 0.0019 % | 0.000003 mV | 0.000003 mV |
| Every block | 1.66 % | 0.22 % | 1.22 mV | 0.39 mV |

- Before: `signoff sim -j 2 --out build/records/share_before records/share.toml trim_share --corner tt --samples 30` on the sizes of 06d5044 (the comparator with its first 1/0.5 um swap switches, one search), 2026-12-24 from 22:26 to 23:15 UTC. The comparator's offset had a sigma of 1.86 mV with the inputs in place, VCM's error 2.61 mV and the divider's ratio error 0.027 %.
- After: the same command into build/records/shares at 2a5759f (netlists as at c530e8f), 2026-12-25 from 02:27 to 03:06 UTC. The run was cut at 03:06 UTC with 28 of its 30 samples done, so the after column is the sigma over those 28 seeds. The comparator's term (mean of both positions) had a sigma of 0.028 mV, VCM's error in trim mode 0.84 mV and the divider's ratio error 0.038 %.

The mirror's mismatch moves the copy alike in trim mode and in operation, and the TIA's offset adds alike to both readouts, so neither reaches R_T at 4 uA. The TIA's offset sets the zero-current output.

### Model record, 30 samples

`make mismatch_model` runs the model bench's block decks at each sample, then measures the parameters that mismatch moves in the whole macro at that seed (benches/model_seed.sp: each branch of the ladder, the tap's ratio, the comparator's trip in both positions by bisection with single strobes, the output and VCM at zero current at 27, 0 and 70 C), and trims the model with empstat_trim, both searches as in silicon (doc/model.md). The record below was made by `signoff sim -j 3 --out build/records/model_mm records/mismatch.toml model_mismatch --samples 30` at d81ee67 (netlists as at c530e8f), on 2026-12-25 from 01:08 to 01:57 UTC, and printed by `python3 scripts/mismatch_table.py model build/records/model_mm/spec`. These are model figures, with parameters from the schematic with the mirror and control amplifier extracted.

| Figure | Samples | Mean | Sigma | Worst | Outside 98 to 102 kOhm | Unit |
|---|---|---|---|---|---|---|
| Code of the first search | 30 | 32.5 | 0.731 | 34 |  |  |
| Code of the second search, swapped | 30 | 32.1 | 1.09 | 30 |  |  |
| Stored code, half-LSB units | 30 | 65.6 | 1.3 | 68 |  |  |
| Flag (a search at code 0 or 63) | 30 | 0 | 0 | 0 |  |  |
| Comparator trip at the tap, inputs in place | 30 | 0.578 | 0.544 | 1.70 |  | mV |
| Comparator trip at the tap, swapped | 30 | 0.411 | 0.539 | 1.49 |  | mV |
| Mean of both trip points | 30 | 0.494 | 0.0305 | 0.560 |  | mV |
| R_T after trim at 50 nA | 30 | 101.6 | 7.39 | 120.8 | 20 | kOhm |
| R_T after trim at 1 uA | 30 | 100.2 | 0.349 | 101.1 | 0 | kOhm |
| R_T after trim at 4 uA | 30 | 100.2 | 0.247 | 100.6 | 0 | kOhm |
| R_T after trim at 5 uA | 30 | 100.2 | 0.256 | 100.6 | 0 | kOhm |
| V(OUT) - V(VCM) at zero current, trimmed | 30 | 0.071 | 0.378 | 1.05 |  | mV |
| Zero-current output, 0 C less 27 C | 30 | -0.0018 | 0.0083 | 0.023 |  | mV |
| Zero-current output, 70 C less 27 C | 30 | 0.0074 | 0.0111 | 0.025 |  | mV |
| R_T at 50 nA, zero reading subtracted | 30 | 100.2 | 0.405 | 101.4 | 0 | kOhm |

| Budget, sigma over 30 samples | Plan | Before (1fb35c0) | After |
|---|---|---|---|
| R_T at 4 uA after trim | 0.5 % | 1.50 % | 0.25 % |
| Output at zero current | 0.5 mV | 1.00 mV | 0.38 mV |
| R_T at 50 nA, zero reading subtracted | 1 % | 1.59 % | 0.40 % |

All three budgets are met in the model. The mean of both trip points, 0.49 mV at the tap, is the comparator's systematic offset in these single-strobe trips. It is common to every sample (0.031 mV sigma), so it shifts the mean R_T by about 0.2 % and the spread not at all. The transistor search saw this trip and not the 0.05 mV that the trip-point bench then read. It came from the tap's wire load, which the comparator's TREF side now matches (below, and doc/failures.md, Bias and comparator), and this record was not run again after that change. The zero-current output drifts by at most 0.025 mV between 27 C and either end of 0 to 70 C, so one production reading holds over temperature. Without that reading the 50 nA figure spreads by 7.4 % and 20 of 30 samples fall outside 98 to 102 kOhm.

### Model against the transistor trim at four seeds

The model is compared with the transistor trim at seeds 1, 2, 3 and 8 on two continuous figures (the plan, "Trim under mismatch"): the comparator's trip at the tap in each swap position, within 0.13 mV (0.1 % of R_T), and R_T at 4 uA with the transistors' own stored code, within 0.1 %. Equal codes are not asked for, because a truncating search moves by one code for a small error near a code's edge. Each seed has its bench in records/mismatch.toml (agreement_1 to agreement_8, benches/seed_agreement.sh), which runs three parts in the same run folder:

- The transistor macro with empstat_trim in d_cosim is trimmed at the seed (benches/trim.sh seed N: both searches, then the readings with the stored code).
- The comparator's trip in both positions is measured on the same macro as the search strobes it (benches/trip_strobe.sp, below), and the decisions of both searches are read from their waveforms, so that each trip is bracketed by the highest tap - TREF that the search found below it and the lowest that it found above it (scripts/search_decisions.py).
- The model is trimmed at the same seed (benches/model.sh mismatch N, doc/model.md), and then reads R_T at 4 uA with the transistors' stored code loaded through code_in.

scripts/seed_agreement.py prints the differences, model less transistors. The rows are seedN_trip_agreement (the larger trip difference of both positions, at most 0.13 mV) and seedN_rt_agreement (-0.1 to 0.1 %).

#### The trip that the search sees

The search strobes once a trial, one cycle high, and reads cmp_out one cycle after the strobe falls, with 32 idle cycles between strobes. trip_strobe holds the trial code at 32, tmode high and the swap input, drives the pins through the same buffers as the search, and integrates with gear as the search does. From the operating point at a tester current it gives two strobes 34 us apart and reads the second decision, so that the first leaves the comparator and its inputs as a previous trial would. The tester's current is bisected over 3.7 to 4.3 uA in 12 decisions, about 5 uV at the tap.

At tt without mismatch (scratch runs on the netlists of c530e8f, not kept) this reads 0.485 mV in both positions. The single strobe from the operating point that the model's whole-macro run uses (benches/model_seed.sp) reads 0.484 and 0.488 mV, and one strobe 34 us after the operating point with none before it reads 0.440 mV. The trip-point bench's clocked ramp reads 0.048 mV (CI run of c530e8f). The search therefore sees the single-strobe trip of about 0.49 mV, which the model already takes. The 0.44 mV between the two benches comes from the tap's 40 fF wire-load estimate in the macro, which the trip-point bench does not carry (doc/failures.md, Bias and comparator). At every seed below the search's own decisions bracket the strobed trips.

#### Runs and results

All figures below come from

```
signoff sim -j 1 --out build/records/agreement records/mismatch.toml agreement_1 agreement_2 agreement_3 agreement_8 --corner tt
```

at commit 6fa3c56, on 2026-12-25 from 06:06 to 06:50 UTC. Transistor figures are from the schematic with the mirror and the control amplifier extracted. Model figures are from the model, with parameters from the block decks and the whole macro at the seed on the same netlists. Trips are tap - TREF in mV, given as transistors / model / difference, and R_T is at 4 uA in kOhm.

| Seed | Codes A, B, N, transistors | Codes A, B, N, model | Trip, inputs in place | Trip, swapped | Search's brackets, in place and swapped | R_T, transistors | R_T, model at that code | Difference (%) | R_T, model at its own code |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 32, 31, 64 | 32, 31, 64 | 0.886 / 0.933 / +0.047 | 0.037 / 0.082 / +0.045 | 0.492 to 1.391, -0.306 to 0.557 | 100.187 | 100.187 | +0.000 | 100.187 |
| 2 | 32, 31, 64 | 32, 31, 64 | 0.812 / 0.844 / +0.032 | 0.206 / 0.259 / +0.053 | 0.787 to 1.686, -0.008 to 0.850 | 100.397 | 100.395 | -0.002 | 100.395 |
| 3 | 32, 31, 64 | 33, 32, 66 | 0.848 / 0.880 / +0.032 | 0.033 / 0.102 / +0.069 | 0.038 to 0.933, -0.680 to 0.104 | 99.914 | 99.915 | +0.000 | 100.535 |
| 8 | 33, 30, 64 | 33, 30, 64 | 1.652 / 1.700 / +0.048 | -0.770 / -0.724 / +0.046 | 1.206 to 2.039, -1.298 to -0.464 | 100.084 | 100.084 | +0.000 | 100.084 |

signoff printed every row met: the larger trip difference is 0.047, 0.053, 0.069 and 0.048 mV at seeds 1, 2, 3 and 8, and R_T at the transistors' codes differs by 0.000, -0.002, 0.000 and 0.000 %. The model's trips sit 0.03 to 0.07 mV above the transistors' in both positions at every seed. Its single strobe from the operating point and the search-timed pair of strobes therefore differ by a shift of the same sign in both positions, which the swap does not cancel but which stays well inside the 0.13 mV. Each strobed trip lies inside the bracket of its search's decisions (trips_in_search is 1 at every seed), and at seed 2 the first decision of search A, 0.025 mV below the trip, was still decided below it. At seed 8 the comparator's offset, half the difference of the two trips, is 1.21 mV, as before, and the trim_seed bench, which now takes its trips from the same strobed measurement, gives 100.084 kOhm and 1.211 mV (`signoff sim signoff/empstat.toml trim_seed --corner tt` at b235067, both rows met). The model ends at the transistors' codes at seeds 1, 2 and 8. At seed 3 it ends one code higher in both searches (33, 32), since the transistors' search A decided its last trial 0.085 mV above the trip and the model's tap at that trial fell below its own trip, so its own trim reads 100.54 kOhm against the transistors' 99.91 kOhm.

#### After the comparator's TREF side was balanced

The same command with `-j 2` at commit 4f61bbf, on 2026-12-25 from 07:02 to 07:24 UTC, with C3 (40 fF on the comparator's TREF side) in the netlist. C3 is the comparator's last device, so every other device keeps its mismatch draw at each seed. Trips and R_T as above.

| Seed | Codes A, B, N, transistors | Codes A, B, N, model | Trip, inputs in place | Trip, swapped | R_T, transistors | R_T, model at that code | Difference (%) | R_T, model at its own code |
|---|---|---|---|---|---|---|---|---|
| 1 | 31, 30, 62 | 32, 31, 64 | 0.417 / 0.455 / +0.038 | -0.428 / -0.396 / +0.032 | 99.541 | 99.541 | -0.000 | 100.19 |
| 2 | 31, 30, 62 | 31, 31, 63 | 0.338 / 0.368 / +0.030 | -0.264 / -0.219 / +0.045 | 99.756 | 99.755 | -0.001 | 100.07 |
| 3 | 32, 31, 64 | 32, 31, 64 | 0.359 / 0.382 / +0.022 | -0.431 / -0.396 / +0.035 | 99.914 | 99.915 | +0.000 | 99.915 |
| 8 | 32, 30, 63 | 33, 30, 64 | 1.192 / 1.221 / +0.029 | -1.249 / -1.201 / +0.047 | 99.770 | 99.771 | +0.001 | 100.08 |

Every row is met again: the larger trip difference is 0.038, 0.045, 0.035 and 0.047 mV, and R_T at the transistors' codes differs by at most 0.001 %. The mean of both trips is now -0.005, 0.037, -0.036 and -0.028 mV at the four seeds, where it was 0.44 to 0.51 mV, so the balance removes the common offset. The transistors' stored codes fall by one or two half-LSB units at seeds 1, 2 and 8, and R_T at 4 uA by 0.31 to 0.64 %, to 99.54 to 99.91 kOhm. At seed 3 the code stays at 64. Each trip still lies inside its search's bracket. At seed 8 the comparator's offset is 1.22 mV. The model now ends one code higher than the transistors in one or both searches at seeds 1, 2 and 8, and at their codes in seed 3, which shows again why equal codes are not asked for.

#### Attempts

1. The mismatch-bound keys measured in the whole macro instead of the block decks (d81ee67, the earlier record at fb81829). The model found the transistors' codes at seeds 1, 2 and 8 and ended one code higher in both searches at seed 3. At the equal codes R_T at 4 uA was 0.11, 0.19 and 0.07 % below the transistors'.
2. The copy error in operation measured in the whole macro at the seed (6fa3c56). At seed 1 with the model of attempt 1, the model read 100.075 kOhm at the transistors' stored code 64 against their 100.187 kOhm (-0.11 %), and with the zero reading taken off its readout fell short of theirs by 0.30 % at 50 nA, 0.21 % at 1 uA, 0.11 % at 4 uA and 0.094 % at 5 uA (the same command at 5c9cabb, stopped after seed 1 and not kept). The ladder comes from the macro's trim-mode slopes and the copy error from the core's block deck, whose draws are not the macro's, so the model took the block deck's ratio of the copy in operation to the copy in trim mode. The whole-macro run now reads the copy error in operation itself (doc/model.md, Mismatch mode).

Each of the four seeds stored 64 (code 32, half branch off), which is the code at which the copy error is read, so the R_T figure checks the model's table and its interpolation between 3.2 and 5 uA against a reading through the sensor cell, not the ladder at another code. The 30-sample model record above was not run again after attempt 2, and the transistor record over 30 seeds waits for the assembled, extracted macro.

### The trim at one seed, after the cells were drawn

Extraction reorders each cell's kit devices, and the drawn resistors are entered segment by segment, so once every leaf cell was drawn each seed became a new sample. trim_seed's seed was therefore picked again by its own criterion, the largest comparator offset at the tap among the first twelve seeds, on the netlists as simulated with every cell extracted. The offset is half the difference of the comparator's strobed trips in both swap positions, timed as the search strobes it (benches/trip_strobe.sp). Command: `signoff sim -j 6 --out build/records/seed_pick records/mismatch.toml trip_seeds --corner tt --samples 12` at 060a0d1, 2026-12-25 from 11:29 to 11:56 UTC (`make seed_pick` runs the same with -j 2 and prints the table). Extracted layout for every cell:

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Offset at the tap (mV) | 0.999 | 0.333 | 0.505 | 0.807 | 0.902 | 0.025 | 0.506 | 1.323 | 0.269 | 0.257 | 0.552 | 1.639 |

Seed 12 has the largest offset and now stands for the record in CI. At seed 12 the two searches end at codes 30 and 34 and store 65 (half-LSB units), and R_T at 4 uA reads 100.00 kOhm, inside 99.5 to 100.5 kOhm, with the offset measured again in the same run at 1.641 mV (trim_seed in the CI run of fdc21c9, every cell extracted, widened ladder). With the ladder before it was widened the searches ended at 31 and 35 and read 100.29 kOhm (`signoff sim signoff/empstat.toml trim_seed --corner tt` at fddcdbe). Seed 8, which gave 1.21 mV on the schematics, now gives 1.32 mV. The agreement rows at seeds 1, 2, 3 and 8 above and the 30-sample model record were not run again on the drawn cells.

### Blocks at the trim point

The search ends where the comparator's two inputs meet, so R_T I = TREF + 3 V_c - 3 eps TREF - e - V_o at the trim point (the plan, "Trim under mismatch"). Besides the comparator's V_c, three block errors enter it, and each is held by design to a sigma in the plan's budget:

- e, V(VCM) less twice TREF, from the reference buffer's pair, loads and string;
- eps, the OUT/3 divider's ratio error against one third;
- V_o, the TIA's output V(OUT) - V(VCM) at zero current, its input offset times the noise gain of about 1.74 at code 32.

The bench (benches/blocks_mc.sp) holds the bias cell, the reference buffer with TREF through 10 kOhm, the TIA (tia_amp and tnet) at code 32 and the comparator on the tap. At zero current in operation it reads e and V_o, and in trim mode at 4 uA it reads the ratio of the tap to OUT. It checks the working state first and prints 1000 when the summing node or VCM is off its target; no sample needed that. Each figure is a stretch row of records/blocks.toml with statistic sigma over the seeds 1 to 30 at tt. Every block of this bench is simulated from its schematic.

#### Runs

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

#### Sizes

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

## Earlier records

### Run of a6ca99f, one search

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

### Results of a6ca99f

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

### First comparator

The first comparator (an lvt input pair of 16/2 um) was recorded by the same command on 2026-12-24 from 07:02 to 08:22 UTC, in an earlier tree with the same circuit apart from the comparator (commit 25f8283 holds that comparator). Three of its trim samples were run again by hand, because benches/trim.sh was edited while they ran. Its offset had a sigma of 3.1 mV at the tap, 2.3 % of R_T. The trimmed transimpedance at 4 uA had a sigma of 2.32 %, and 11 of the 30 samples read outside 98 to 102 kOhm there. The trim codes spread from 25 to 37 (sigma 3.76), against 29 to 35 (sigma 1.72) now. The potential figures were the same as above, and the zero-current output had a sigma of 1.2 mV.

### Model record of 1fb35c0, swap switches of 1/0.5 um

The controller now searches twice, the second time with the comparator's inputs swapped behind their networks, and stores N = c_A + c_B + 1 in half-LSB units. The plan ("Trim under mismatch") budgets the result at 0.5 % sigma for R_T at 4 uA, 0.5 mV sigma for the zero-current output, and 1 % sigma for R_T at 50 nA with the production zero reading subtracted. A transistor search takes minutes, so this record runs on the model.

- Each sample runs the model bench's five block decks (model_tnet, model_core, model_readout, model_cmp, model_trim) with that sample's mismatch and writes its own parameter file (doc/model.md, Mismatch mode).
- empstat_trim then trims the model at 1 MHz with the tester's 4.00 uA, both searches as in silicon.
- The trimmed model is read in operation at 27 C with the faradaic current at 0, 50 nA, 1 uA, 4 uA and 5 uA, and at zero current at 0 and 70 C.

The bench is model_mismatch in records/mismatch.toml, and its rows are stretch rows (statistic sigma, the flag's with statistic mean). Every figure below is a model figure. The model's parameters come from block decks on the schematic, with the mirror and the control amplifier from their layout as extracted by Magic. Each block deck draws its own mismatch from the seed in the order of its own netlist, so seed N here is not seed N of the transistor records above.

#### Run

The record was made on 2026-12-24 from 23:25 to 23:40 UTC by `make mismatch_model` at commit 1fb35c0, which runs

```
signoff sim -j 2 --out build/records/model_mm records/mismatch.toml model_mismatch --samples 30
python3 scripts/mismatch_table.py model build/records/model_mm/spec
```

Each sample takes about 55 s on one core. signoff printed:

```
row model_code_a_sigma, measured on the schematic: 3.585411 (no limit) at tt, sigma of 30 samples
row model_code_b_sigma, measured on the schematic: 2.747831 (no limit) at tt, sigma of 30 samples
row model_code_n_sigma, measured on the schematic: 5.388899 (no limit) at tt, sigma of 30 samples
row model_flag_share, measured on the schematic: 0 (no limit) at tt, mean of 30 samples
row model_cmp_trip_sigma, measured on the schematic: 2.519482 mV (no limit) at tt, sigma of 30 samples
row model_cmp_trip_mean_sigma, measured on the schematic: 1.639669 mV (no limit) at tt, sigma of 30 samples
row model_rt_50n_sigma, measured on the schematic: 19.32388 kOhm (no limit) at tt, sigma of 30 samples
row model_rt_1u_sigma, measured on the schematic: 1.512795 kOhm (no limit) at tt, sigma of 30 samples
row model_rt_4u_sigma, missed on the schematic: 1.50178 kOhm (at most 0.5) at tt, sigma of 30 samples
row model_rt_5u_sigma, measured on the schematic: 1.514826 kOhm (no limit) at tt, sigma of 30 samples
row model_zero_sigma, missed on the schematic: 0.9952206 mV (at most 0.5) at tt, sigma of 30 samples
row model_zero_drift_0c_sigma, measured on the schematic: 0.027209 mV (no limit) at tt, sigma of 30 samples
row model_zero_drift_70c_sigma, measured on the schematic: 0.02238489 mV (no limit) at tt, sigma of 30 samples
row model_rt_50n_sub_sigma, missed on the schematic: 1.592575 kOhm (at most 1) at tt, sigma of 30 samples
```

The three missed rows are the plan's budgets, written as limits on stretch rows, so they gate nothing.

#### Results

Mean and sigma are taken over the samples. The worst is the value farthest from 32, 65, 0 mV or 100 kOhm. The last column counts samples outside the specification's 98 to 102 kOhm.

| Figure | Samples | Mean | Sigma | Worst | Outside 98 to 102 kOhm | Unit |
|---|---|---|---|---|---|---|
| Code of the first search | 30 | 30.8 | 3.59 | 24 |  |  |
| Code of the second search, swapped | 30 | 31.03 | 2.75 | 37 |  |  |
| Stored code, half-LSB units | 30 | 62.83 | 5.39 | 55 |  |  |
| Flag (a search at code 0 or 63) | 30 | 0 | 0 | 0 |  |  |
| Comparator trip at the tap, inputs in place | 30 | -0.7884 | 2.52 | 6.091 |  | mV |
| Comparator trip at the tap, swapped | 30 | -0.5249 | 1.75 | -3.749 |  | mV |
| Mean of both trip points | 30 | -0.6567 | 1.64 | -4.391 |  | mV |
| R_T after trim at 50 nA | 30 | 104.7 | 19.3 | 147.9 | 28 | kOhm |
| R_T after trim at 1 uA | 30 | 99.59 | 1.51 | 94.94 | 5 | kOhm |
| R_T after trim at 4 uA | 30 | 99.36 | 1.5 | 96 | 5 | kOhm |
| R_T after trim at 5 uA | 30 | 99.34 | 1.51 | 96.07 | 5 | kOhm |
| V(OUT) - V(VCM) at zero current, trimmed | 30 | 0.2612 | 0.995 | 2.442 |  | mV |
| Zero-current output, 0 C less 27 C | 30 | 0.004543 | 0.0272 | 0.0563 |  | mV |
| Zero-current output, 70 C less 27 C | 30 | -0.002354 | 0.0224 | -0.04384 |  | mV |
| R_T at 50 nA, zero reading subtracted | 30 | 99.44 | 1.59 | 96.36 | 5 | kOhm |

Samples without figures: 0

| Seed | Codes A, B, N | Flag | R_T at 50 nA / 1 uA / 4 uA / 5 uA (kOhm) | Zero (mV) | Drift to 0 / 70 C (mV) | 50 nA less zero (kOhm) |
|---|---|---|---|---|---|---|
| 1 | 31, 30, 62 | 0 | 85.4 / 98.14 / 98.72 / 98.77 | -0.675 | -0.023 / 0.020 | 98.85 |
| 2 | 29, 29, 59 | 0 | 115.1 / 99.33 / 98.60 / 98.53 | 0.821 | 0.018 / -0.014 | 98.66 |
| 3 | 33, 37, 71 | 0 | 93.9 / 101.54 / 101.74 / 101.74 | -0.408 | 0.002 / -0.001 | 102.09 |
| 4 | 36, 31, 68 | 0 | 79.2 / 100.40 / 101.05 / 101.07 | -1.128 | -0.016 / 0.013 | 101.74 |
| 5 | 33, 36, 70 | 0 | 83.7 / 100.57 / 101.12 / 101.14 | -0.898 | -0.020 / 0.018 | 101.64 |
| 6 | 32, 28, 61 | 0 | 114.8 / 99.12 / 98.65 / 98.64 | 0.827 | 0.003 / 0.000 | 98.26 |
| 7 | 31, 32, 64 | 0 | 104.7 / 99.20 / 99.24 / 99.28 | 0.295 | 0.005 / -0.003 | 98.79 |
| 8 | 34, 35, 70 | 0 | 144.5 / 102.04 / 100.78 / 100.75 | 2.250 | 0.053 / -0.042 | 99.53 |
| 9 | 31, 31, 63 | 0 | 121.2 / 99.83 / 99.13 / 99.11 | 1.127 | 0.052 / -0.042 | 98.68 |
| 10 | 24, 32, 57 | 0 | 101.2 / 98.56 / 98.18 / 98.13 | 0.125 | -0.005 / 0.006 | 98.73 |
| 11 | 33, 27, 61 | 0 | 87.2 / 98.37 / 98.72 / 98.73 | -0.593 | -0.011 / 0.010 | 99.10 |
| 12 | 31, 31, 63 | 0 | 118.4 / 100.27 / 99.60 / 99.56 | 0.951 | 0.015 / -0.010 | 99.36 |
| 13 | 31, 27, 59 | 0 | 121.7 / 99.32 / 98.41 / 98.34 | 1.175 | 0.019 / -0.013 | 98.24 |
| 14 | 26, 30, 57 | 0 | 147.9 / 101.14 / 98.99 / 98.81 | 2.442 | 0.056 / -0.044 | 99.02 |
| 15 | 26, 31, 58 | 0 | 136.4 / 99.94 / 98.48 / 98.38 | 1.915 | 0.051 / -0.040 | 98.11 |
| 16 | 28, 29, 58 | 0 | 84.4 / 98.11 / 98.27 / 98.24 | -0.742 | -0.002 / 0.002 | 99.24 |
| 17 | 32, 32, 65 | 0 | 120.0 / 100.51 / 99.78 / 99.74 | 1.025 | 0.038 / -0.030 | 99.53 |
| 18 | 28, 27, 56 | 0 | 95.3 / 97.89 / 97.65 / 97.60 | -0.155 | -0.016 / 0.015 | 98.40 |
| 19 | 34, 33, 68 | 0 | 88.6 / 100.55 / 100.85 / 100.85 | -0.639 | 0.007 / -0.006 | 101.39 |
| 20 | 34, 29, 64 | 0 | 104.9 / 100.56 / 100.19 / 100.15 | 0.214 | 0.002 / -0.000 | 100.58 |
| 21 | 26, 28, 55 | 0 | 113.0 / 97.42 / 96.85 / 96.82 | 0.819 | 0.013 / -0.009 | 96.63 |
| 22 | 31, 33, 65 | 0 | 98.4 / 99.61 / 99.73 / 99.74 | -0.065 | -0.029 / 0.026 | 99.69 |
| 23 | 25, 29, 55 | 0 | 110.6 / 97.64 / 97.12 / 97.09 | 0.678 | 0.026 / -0.021 | 97.04 |
| 24 | 38, 32, 71 | 0 | 103.2 / 101.55 / 101.55 / 101.56 | 0.087 | -0.025 / 0.024 | 101.49 |
| 25 | 35, 34, 70 | 0 | 92.9 / 100.76 / 101.10 / 101.13 | -0.415 | -0.028 / 0.025 | 101.22 |
| 26 | 33, 33, 67 | 0 | 96.2 / 99.77 / 100.05 / 100.09 | -0.183 | -0.006 / 0.006 | 99.90 |
| 27 | 35, 33, 69 | 0 | 91.6 / 101.23 / 101.49 / 101.50 | -0.516 | 0.001 / -0.001 | 101.92 |
| 28 | 26, 28, 55 | 0 | 69.0 / 94.94 / 96.00 / 96.07 | -1.370 | -0.048 / 0.041 | 96.36 |
| 29 | 27, 29, 57 | 0 | 126.8 / 99.07 / 97.94 / 97.86 | 1.451 | 0.028 / -0.021 | 97.74 |
| 30 | 31, 35, 67 | 0 | 89.6 / 100.39 / 100.67 / 100.67 | -0.580 | -0.024 / 0.021 | 101.16 |

| Budget, sigma over 30 samples | Plan | Model record |
|---|---|---|
| R_T at 4 uA after trim | 0.5 % | 1.50 % |
| Output at zero current | 0.5 mV | 1.00 mV |
| R_T at 50 nA, zero reading subtracted | 1 % | 1.59 % |

None of the three is met. No search ended at code 0 or 63, so no sample was flagged.

- The swap cancels little of the comparator's offset. Its trip point at the tap has a sigma of 2.52 mV with the inputs in place and 1.75 mV swapped, and their mean, which stays in the trimmed code, 1.64 mV. The cause is the swap switches, which differ between the positions (doc/failures.md, Swap switches set the comparator's offset under mismatch).
- We split the spread by running the model's trim again on the 30 parameter files, with one group of keys at its sample value and every other key at its nominal value from the model bench at tt (`signoff sim signoff/empstat.toml model --corner tt` at 1fb35c0). R_T at 4 uA then has a sigma of 1.24 % from the comparator's trip points alone, 0.73 % from the reference buffer alone (VCM less twice TREF, 2.92 mV sigma), 0.16 % from the mirror's copy, 0.16 % from the ladder, 0.11 % from the TIA's offset and 0.00 % from the divider's ratio (0.034 % sigma, below the half-LSB step), and 0.81 % from every group but the comparator. These are scratch runs of the model, not kept.
- The zero-current output (sigma 1.00 mV) is the TIA's offset (0.59 mV sigma) times its noise gain. Its drift from 27 C to 0 and 70 C has a sigma of 0.027 and 0.022 mV, so a zero reading taken at production holds over the temperature range in the model.
- With the zero reading subtracted, R_T at 50 nA spreads as the gain does (1.59 % against 1.50 % at 4 uA), against 19.3 kOhm sigma without it.

#### First record with a clocked comparator ramp

The same command at commit 2fdfeca, where model_cmp still read each trip point from a ramp with a strobe every 1 us, gave R_T at 4 uA with a sigma of 1.23 % and a mean of the two trip points with 1.21 mV sigma. Those trip points carried the residue of the previous decisions and moved with the ramp's direction, so they are not the search's (doc/failures.md, Comparator trip points read from a clocked ramp). Its table, for reference:

| Figure | Samples | Mean | Sigma | Worst | Outside 98 to 102 kOhm | Unit |
|---|---|---|---|---|---|---|
| Code of the first search | 30 | 31.1 | 2.95 | 26 |  |  |
| Code of the second search, swapped | 30 | 31.1 | 2.34 | 36 |  |  |
| Stored code, half-LSB units | 30 | 63.2 | 4.57 | 56 |  |  |
| Flag (a search at code 0 or 63) | 30 | 0 | 0 | 0 |  |  |
| Comparator trip at the tap, inputs in place | 30 | -0.7548 | 1.93 | 4.554 |  | mV |
| Comparator trip at the tap, swapped | 30 | -0.6149 | 1.3 | -3.14 |  | mV |
| Mean of both trip points | 30 | -0.6848 | 1.21 | -3.529 |  | mV |
| R_T after trim at 50 nA | 30 | 104.8 | 19.4 | 148.5 | 28 | kOhm |
| R_T after trim at 1 uA | 30 | 99.71 | 1.26 | 96.14 | 3 | kOhm |
| R_T after trim at 4 uA | 30 | 99.47 | 1.23 | 97.17 | 3 | kOhm |
| R_T after trim at 5 uA | 30 | 99.45 | 1.25 | 97.13 | 3 | kOhm |
| V(OUT) - V(VCM) at zero current, trimmed | 30 | 0.2619 | 0.999 | 2.457 |  | mV |
| Zero-current output, 0 C less 27 C | 30 | 0.004549 | 0.0273 | 0.05665 |  | mV |
| Zero-current output, 70 C less 27 C | 30 | -0.002356 | 0.0225 | -0.04411 |  | mV |
| R_T at 50 nA, zero reading subtracted | 30 | 99.55 | 1.35 | 96.95 | 3 | kOhm |
