# Crossings

The sign-off corners pair slow process with cold and low supply and fast process with hot and high supply, with the resistors and capacitors moving the same way as the transistors. Before the corners count as closed, the shortest bench of each block is also run at the crossings that the specification's ranges allow (0 to 70 C, 1.62 to 1.98 V, every process and resistor and capacitor corner). Each row is judged at a crossing exactly as at a sign-off corner, with the same limit and the same sweep of Rw, codes or loads.

## Crossings

| Crossing | Process | Temperature | Supply | Resistors and capacitors |
|---|---|---|---|---|
| ss_0c_1v62 | ss | 0 C | 1.62 V | typical |
| ss_0c_1v98 | ss | 0 C | 1.98 V | typical |
| ff_70c_1v62 | ff | 70 C | 1.62 V | typical |
| ff_70c_1v98 | ff | 70 C | 1.98 V | typical |
| ss_70c_1v62 | ss | 70 C | 1.62 V | typical |
| ff_0c_1v98 | ff | 0 C | 1.98 V | typical |
| tt_rc_high | tt | 27 C | 1.8 V | high |
| tt_rc_low | tt | 27 C | 1.8 V | low |
| ss_0c_1v62_rc_low | ss | 0 C | 1.62 V | low |
| ff_70c_1v98_rc_high | ff | 70 C | 1.98 V | high |
| sf | sf | 27 C | 1.8 V | typical |
| fs | fs | 27 C | 1.8 V | typical |

The skewed corners sf and fs bear on the mirror and the comparator only, so the other block benches are not run there. The in-use trim (trim_drift) is run there as well, because the trim must find its code on every process corner.

| Block | Bench | Row |
|---|---|---|
| bias | startup | bias_startup |
| mirror | copy | copy_error |
| ota | loop (Rw 100 kOhm and 10 MOhm) | control_pm |
| wedrv | we_loop, we_kick | wedrv_pm, wedrv_zout, wedrv_ring, wedrv_kick_load |
| vcm | vcm_loop | vcm_pm |
| tia_amp | tia_loop | tia_pm |
| tnet | ladder | ladder_dnl |
| cmp | cmp_trip | cmp_trip_point |
| empstat | potential (Rw 100 kOhm, 1 MOhm and 10 MOhm) | potential_error, potential_cold |
| empstat | trim_drift (SAR trim in d_cosim at 27 C and 1.8 V, then read with the temperature table's code) | transimpedance_in_use, trim_in_range_in_use |

trim_drift trims at 27 C and 1.8 V whatever the crossing's own temperature and supply, and reads at 27 C and 1.8 V and at 0 and 70 C with 1.62 and 1.98 V. It therefore runs at one crossing for each process and resistor corner that the sign-off corners leave out (ss_0c_1v62 for ss, ff_70c_1v98 for ff, tt_rc_high, tt_rc_low, ss_0c_1v62_rc_low, ff_70c_1v98_rc_high, sf and fs); tt, ss_cold and ff_hot run in CI.

## Results

The table below was first made on 2026-12-24 by `make crossings` at commit 1c96b89, from 05:10 to 05:36 UTC, with the WE driver's cascoded load mirror, the reference buffer's wider sink and the TIA's lvt input pair in place, and its lines were since replaced block by block by the runs named below it. That first run's two commands are:

```
signoff sim -j 3 --out build/records/crossings records/crossings.toml startup copy loop we_loop vcm_loop tia_loop ladder cmp_trip potential --corner ss_0c_1v62,ss_0c_1v98,ff_70c_1v62,ff_70c_1v98,ss_70c_1v62,ff_0c_1v98,tt_rc_high,tt_rc_low,ss_0c_1v62_rc_low,ff_70c_1v98_rc_high
signoff sim -j 3 --out build/records/crossings_skew records/crossings.toml copy cmp_trip --corner sf,fs
```

The figures come from the schematic, except for the mirror and the control amplifier (ota), which the copy, loop and potential benches simulate from their layout as extracted by Magic. signoff's table labels every row "on the schematic", while the cells file of each copy, loop and potential run holds the mirror and ota as extracted by Magic. Each cell is the worst value of the row at that crossing (the highest for an upper limit, the lowest for a phase margin). A cell in bold has no working state or misses its row. The we_loop bench also answers to the row wedrv_zout, which is listed on its own line.

| Block | Row | Limit | ss_0c_1v62 | ss_0c_1v98 | ff_70c_1v62 | ff_70c_1v98 | ss_70c_1v62 | ff_0c_1v98 | tt_rc_high | tt_rc_low | ss_0c_1v62_rc_low | ff_70c_1v98_rc_high | sf | fs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| bias | Start-up (us) | <= 20 | 11.7 | 10.8 | 10.7 | 10.5 | 11 | 10.6 | 11 | 10.6 | 11.3 | 10.7 | not run | not run |
| mirror | Copy error (%) | <= 1 | 0.024 | 0.147 | 0.19 | 0.288 | 0.102 | 0.228 | 0.158 | 0.151 | 0.0244 | 0.291 | 0.131 | 0.176 |
| ota | Control-loop PM (deg) | >= 45 | 75 | 73.8 | 76 | 74.5 | 75.3 | 73.5 | 72.5 | 76.3 | 76.9 | 73 | not run | not run |
| wedrv | WE driver PM (deg) | >= 45 | 115 | 115 | 112 | 113 | 113 | 114 | 115 | 112 | 113 | 114 | not run | not run |
| wedrv | WE driver output impedance at 2.5 kHz (Ohm) | <= 13 | 2.72 | 2.12 | 4.51 | 3.59 | 3.02 | 2.45 | 3.14 | 1.99 | 2.19 | 4.49 | not run | not run |
| wedrv | WE ring after a 0.1 mV kick (mV) | <= 0.01 | 8.3e-6 | 6.9e-6 | 1.5e-5 | 1.3e-5 | 1.1e-5 | 9.9e-6 | 5.8e-5 | 7.7e-7 | 6.2e-7 | 7.3e-5 | not run | not run |
| wedrv | WE swing from five periods after a kick, 2 pF to 100 nF at WE (mV) | <= 0.01 | 9.2e-4 | 6.6e-4 | 1.7e-4 | 2.0e-4 | 5.7e-4 | 5.9e-4 | 3.8e-4 | 1.1e-3 | 1.5e-3 | 1.9e-4 | not run | not run |
| vcm | Reference buffer PM (deg) | >= 45 | 71.5 | 73.8 | 75.1 | 76.8 | 74 | 74.6 | 79.2 | 68.2 | 65.6 | 81.9 | not run | not run |
| tia_amp | TIA PM (deg) | >= 45 | 77.5 | 80.5 | 79.2 | 81.1 | 79 | 80.3 | 85.9 | 70.5 | 68.2 | 87 | not run | not run |
| tnet | Ladder DNL (LSB) | <= 0.5 | 0.00315 | 0.00218 | 0.0158 | 0.0154 | 0.0114 | 0.00426 | 0.00877 | 0.00289 | 0.00684 | 0.0189 | not run | not run |
| cmp | Trip point, both swap positions, single strobes (mV) | <= 0.33 | 0.001 | 0.0068 | 0.0068 | 0.0107 | 0.001 | 0.0068 | 0.0576 | 0.0908 | 0.0576 | 0.0713 | 0.0049 | 0.0068 |
| empstat | Potential error (mV) | <= 3 | 0.855 | 0.661 | 0.699 | 0.593 | 0.791 | 0.583 | 0.7 | 0.672 | 0.831 | 0.591 | not run | not run |
| empstat | Potential error at 0 C, 1.62 V (mV) | <= 3 | 0.855 | 0.855 | 0.765 | 0.765 | 0.855 | 0.765 | 0.827 | 0.788 | 0.831 | 0.78 | not run | not run |

The vcm, tia_amp, tnet and empstat lines come from a run after the ladder was widened and R1 and R3 were drawn at 0.69 um, with the reference buffer's benches loaded by the new largest shunt current of 5.7 uA and tia_loop's copy sunk through a kit device (doc/failures.md, Readout), at commit 2fdeecb on 2026-12-26 from 00:31 to 00:50 UTC, by

```
signoff sim -j 3 --out build/records/crossings_blocks2 records/crossings.toml vcm_loop tia_loop ladder potential --corner ss_0c_1v62,ss_0c_1v98,ff_70c_1v62,ff_70c_1v98,ss_70c_1v62,ff_0c_1v98,tt_rc_high,tt_rc_low,ss_0c_1v62_rc_low,ff_70c_1v98_rc_high
```

Against the run before the change, the TIA's margin rose by 1.6 to 4.6 degrees and the reference buffer's by 3.1 to 3.7 degrees, the ladder's DNL without mismatch is at most 0.019 LSB, and the potential error moved by at most 0.02 mV. With its ideal sink, tia_loop's op had fallen into a dead state at code 63 and 5 uA at ss_0c_1v62, ss_0c_1v98 and ss_0c_1v62_rc_low once the ladder was widened.

The bias, ota and wedrv lines come from a run of the five benches that hold the WE driver, after its compensation was enlarged for 2 pF to 100 nF at WE (doc/failures.md, WE driver), at commit ab3dc3c on 2026-12-25 from 05:46 to 05:54 UTC, by

```
signoff sim -j 3 --out build/records/crossings_wedrv records/crossings.toml startup loop we_loop we_kick potential --corner ss_0c_1v62,ss_0c_1v98,ff_70c_1v62,ff_70c_1v98,ss_70c_1v62,ff_0c_1v98,tt_rc_high,tt_rc_low,ss_0c_1v62_rc_low,ff_70c_1v98_rc_high
```

Against the run before the change (9bdb0a1), start-up moved by at most 0.1 us, the control-loop margin rose by up to 0.4 degrees, the potential error did not move within the table's digits, and the WE driver's margin rose from 68 to 79 degrees to 112 to 115, because its own crossover fell. The output impedance at 2.5 kHz rose to at most 4.5 Ohm (ff_70c_1v62). The ring line is the loop bench's kick at 2 ns steps, at 0, 50 nA and 5 uA of load, now read as a peak-to-peak to the last digit. The line below it is the kick sweep of we_kick, the worst of 2 pF to 100 nF at WE and 0, 50 nA and 5 uA, each read over its own period. These benches were run after the readout's resizing as well.

The mirror line comes from a run after the reference buffer, the TIA and the OUT/3 divider were resized for their mismatch budgets (doc/failures.md, Readout), at commit 2a5759f on 2026-12-25 from 02:29 to 02:42 UTC, by

```
signoff sim -j 1 --out build/records/crossings_blocks records/crossings.toml vcm_loop tia_loop ladder copy --corner ss_0c_1v62,ss_0c_1v98,ff_70c_1v62,ff_70c_1v98,ss_70c_1v62,ff_0c_1v98,tt_rc_high,tt_rc_low,ss_0c_1v62_rc_low,ff_70c_1v98_rc_high
```

Each line gives the worst value over the bench's points at that crossing. The copy error and the ladder did not move within the table's digits. The skewed corners sf and fs of the copy line are from the first run. The copy line was not run again after the core bench got the cell's Cw (doc/failures.md, Mirror and control loop), which leaves its DC figures alone.

The cmp line comes from a run of the comparator bench after the comparator's TREF side got its 40 fF to balance the tap's wiring, with the tap's wire-load estimate in the bench, and with each trip found by bisection with single strobes as the search decides (doc/failures.md, Bias and comparator), at commit 4f61bbf on 2026-12-25 from 07:02 to 07:27 UTC, by

```
signoff sim -j 3 --out build/records/crossings_cmp records/crossings.toml cmp_trip --corner ss_0c_1v62,ss_0c_1v98,ff_70c_1v62,ff_70c_1v98,ss_70c_1v62,ff_0c_1v98,tt_rc_high,tt_rc_low,ss_0c_1v62_rc_low,ff_70c_1v98_rc_high,sf,fs,tt,ss_cold,ff_hot
```

Each value is the larger of the two positions. The same run gives 0.0049, 0.038 and 0.118 mV at tt, ss_cold and ff_hot. The trip grows at the capacitor corners (up to 0.091 mV with typical transistors), because the balancing MIM follows the kit's capacitor corner while the wire-load estimate on the tap does not. The decision takes at most 20.4 ns, at ss with 0 C and 1.62 V.

Before that, the line came from a run of the ramp bench in both swap positions, with the 10/0.15 um swap switches, at commit 2a5759f on 2026-12-25 from 02:37 to 03:05 UTC (`signoff sim -j 4 --out build/records/crossings_cmp records/crossings.toml cmp_trip` at the ten crossings and sf and fs); each value is the larger of the two positions. The earlier run of the single-position comparator came from a third run, of the comparator bench alone after the comparator was resized (doc/failures.md, Bias and comparator), at commit a6ca99f on 2026-12-24 from 15:45 to 15:57 UTC, by

```
signoff sim -j 3 --out build/records/crossings_cmp records/crossings.toml cmp_trip --corner ss_0c_1v62,ss_0c_1v98,ff_70c_1v62,ff_70c_1v98,ss_70c_1v62,ff_0c_1v98,tt_rc_high,tt_rc_low,ss_0c_1v62_rc_low,ff_70c_1v98_rc_high,sf,fs
```

The first comparator's trip points at the crossings were 0.0275 to 0.117 mV. The ramp bench read 0.0275 to 0.0875 mV for the two-position comparator, without the tap's wire load.

The bench potential also answers to the row potential_cold, which fixes 0 C and 1.62 V and sweeps codes 19, 32, 50 and 63. At a crossing it therefore takes only the process and the passives of that crossing.

## In-use trim

The trim line comes from the third run of `make crossings`, after the ladder was widened and R1 and R3 were drawn at 0.69 um (doc/failures.md, Readout), at commit c2b74f0 from 2026-12-25 23:36 to 2026-12-26 00:11 UTC, every cell extracted, by

```
signoff sim -j 4 --out build/records/crossings_trim records/crossings.toml trim_drift --corner ss_0c_1v62,ff_70c_1v98,tt_rc_high,tt_rc_low,ss_0c_1v62_rc_low,ff_70c_1v98_rc_high,sf,fs
```

Each search runs the controller in d_cosim at 27 C and 1.8 V, and the code is then read with the temperature table's offset at 27 C and 1.8 V and at 0 and 70 C with 1.62 and 1.98 V, from 50 nA to 5 uA, without the zero reading subtracted. The sign-off corners' lines (tt, ss_cold and ff_hot) come from the CI run of fdc21c9.

| Crossing | Process, resistors | Codes A and B | N | flag | R_T at 27 C, 1.8 V (kOhm) | Reading farthest from 100 kOhm (kOhm) |
|---|---|---|---|---|---|---|
| tt | tt, typical | 32, 32 | 65 | 0 | 99.87 to 100.05 | 100.30 |
| ss_cold | ss, high | 17, 17 | 35 | 0 | 99.82 to 99.98 | 99.55 |
| ff_hot | ff, low | 54, 54 | 109 | 0 | 99.88 to 100.08 | 101.09 |
| ss_0c_1v62 | ss, typical | 33, 33 | 67 | 0 | 99.38 to 99.64 | 99.19 |
| ff_70c_1v98 | ff, typical | 30, 30 | 61 | 0 | 99.66 to 99.73 | 99.54 |
| tt_rc_high | tt, high | 15, 15 | 31 | 0 | 99.52 to 99.61 | 99.30 |
| tt_rc_low | tt, low | 55, 55 | 111 | 0 | 99.42 to 99.74 | 98.96 |
| ss_0c_1v62_rc_low | ss, low | 57, 57 | 115 | 0 | 99.60 to 100.03 | 99.07 |
| ff_70c_1v98_rc_high | ff, high | 14, 14 | 29 | 0 | 100.11 to 100.13 | 100.58 |
| sf | sf, typical | 32, 32 | 65 | 0 | 99.85 to 100.05 | 99.67 |
| fs | fs, typical | 32, 32 | 65 | 0 | 99.93 to 100.02 | **104.62** (70 C, 1.98 V, 50 nA) |

Every search ends inside the ladder, between codes 14 and 57, and every reading from 1 to 5 uA lies within 99.3 to 100.6 kOhm. Before the change the same bench at ss_0c_1v62_rc_low ended both searches at code 63 (N = 127, flag high) and read 96.26 kOhm at worst (40e02d4).

At fs and 70 C the zero-current output is +0.18 and +0.25 mV at 1.62 and 1.98 V, against -0.008 mV at 27 C, so 50 nA reads 103.2 and 104.6 kOhm. In a scratch op of the same deck the TIA's input sits 0.137 mV above VCM there, and the noise gain of 1.8 takes it to OUT, while the T-network leaks only picoamperes. With the T-network of 6ffab35 in its place (code 57 in half-LSB units, the old table's code at 70 C) the same reading is 104.0 kOhm, so the drift is the TIA's and predates the ladder change. The production zero reading at 27 C does not remove it. This miss is listed in signoff/pending.

## Failures

The block rows and potential_error are met at every crossing where they were run. The in-use trim misses its row at fs only, at 50 nA and 70 C (In-use trim, above). The bias started everywhere, and none of their runs took its operating point from ngspice's transient fallback (no such note in the log of any run above).

In the first run, with ngspice's default 100 Newton iterations, potential_cold fell back to the transient op at seven points at codes 52 and 63 (ff with typical passives, tt with passives high and low, ff with passives high). With 500 iterations one point was left, ff_70c_1v98_rc_high (ff transistors with high resistors and capacitors) at 0 C, 1.62 V, code 63 and Rw 100 kOhm. There the op converged only by the transient fallback, into a false state (VCM 220 mV low, 44 uA in the sensor), and the bench printed 1000 mV. 1000 iterations did not clear it either, and a 30 ms fallback pseudo-transient (`optran 0 0 0 1u 30m 0`) had not finished after 15 minutes.

A supply ramp decides whether the circuit or the solver is at fault. The power-up bench ramps VDD over 10 us from a discharged cell and runs 10 ms with gear. At that point it ends in the working state, with RE 0.50076 V (0.76 mV from its target), VCM 0.80105 V, 4.992 uA in the sensor and the readout at 675 mV (`signoff sim records/crossings.toml powerup --corner ff_70c_1v98_rc_high --at temp=0 --at vdd=1.62` at commit 9bdb0a1, code 63 and Rw 100 kOhm as the bench sets them). The false state was therefore the solver's. At 9bdb0a1 Newton reaches the same state from the bench's nodesets, through gmin stepping, and the potential bench prints 0.762 mV there. All 120 values of potential_cold at the crossings lie between 0.0865 and 0.871 mV, and no point of the run above took the transient fallback. The path that Newton takes still depends on its start, so the bench keeps its state check, which prints 1000 mV when VCM, the summing node or RE is off its target.

The lowest figures of vcm_loop and tia_loop come with low resistors and capacitors: 65.6 degrees for the reference buffer and 68.2 degrees for the TIA, both at ss_0c_1v62_rc_low. They are not the two loops' phase margins: tia_loop breaks the TIA at its inverting input only, which leaves the shunt leg's path through VCM, the amplifier's other input, closed, and vcm_loop reads the reference buffer's loop gain from its closed loop, which holds for a single loop, while the TIA, at code 63 only, closes a second one through VCM.
