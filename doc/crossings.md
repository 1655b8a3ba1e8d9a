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

The skewed corners sf and fs bear on the mirror and the comparator only, so the other benches are not run there.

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
| wedrv | WE ring with 2 pF to 100 nF at WE (mV) | <= 0.01 | 9.2e-4 | 6.6e-4 | 1.7e-4 | 2.0e-4 | 5.7e-4 | 5.9e-4 | 3.8e-4 | 1.1e-3 | 1.5e-3 | 1.9e-4 | not run | not run |
| vcm | Reference buffer PM (deg) | >= 45 | 68 | 70.1 | 72 | 73.5 | 70.4 | 71.3 | 75.5 | 65 | 62.3 | 78.4 | not run | not run |
| tia_amp | TIA PM (deg) | >= 45 | 75 | 77.9 | 75.7 | 77.5 | 76.3 | 76.8 | 81.8 | 68.5 | 66.6 | 82.4 | not run | not run |
| tnet | Ladder DNL (LSB) | <= 0.5 | 0.0101 | 0.00272 | 0.00389 | 0.00467 | 0.0117 | 0.00152 | 0.00442 | 0.0014 | 0.00932 | 0.00567 | not run | not run |
| cmp | Trip point, both swap positions, single strobes (mV) | <= 0.33 | 0.001 | 0.0068 | 0.0068 | 0.0107 | 0.001 | 0.0068 | 0.0576 | 0.0908 | 0.0576 | 0.0713 | 0.0049 | 0.0068 |
| empstat | Potential error (mV) | <= 3 | 0.871 | 0.676 | 0.684 | 0.588 | 0.808 | 0.567 | 0.7 | 0.671 | 0.847 | 0.586 | not run | not run |
| empstat | Potential error at 0 C, 1.62 V (mV) | <= 3 | 0.871 | 0.871 | 0.746 | 0.746 | 0.871 | 0.746 | 0.826 | 0.786 | 0.847 | 0.762 | not run | not run |

The bias, ota, wedrv and empstat lines come from a run of the five benches that hold the WE driver, after its compensation was enlarged for 2 pF to 100 nF at WE (doc/failures.md, WE driver), at commit ab3dc3c on 2026-12-25 from 05:46 to 05:54 UTC, by

```
signoff sim -j 3 --out build/records/crossings_wedrv records/crossings.toml startup loop we_loop we_kick potential --corner ss_0c_1v62,ss_0c_1v98,ff_70c_1v62,ff_70c_1v98,ss_70c_1v62,ff_0c_1v98,tt_rc_high,tt_rc_low,ss_0c_1v62_rc_low,ff_70c_1v98_rc_high
```

Against the run before the change (9bdb0a1), start-up moved by at most 0.1 us, the control-loop margin rose by up to 0.4 degrees, the potential error did not move within the table's digits, and the WE driver's margin rose from 68 to 79 degrees to 112 to 115, because its own crossover fell. The output impedance at 2.5 kHz rose to at most 4.5 Ohm (ff_70c_1v62). The ring line is the loop bench's kick at 2 ns steps, at 0, 50 nA and 5 uA of load, now read as a peak-to-peak to the last digit. The line below it is the kick sweep of we_kick, the worst of 2 pF to 100 nF at WE and 0, 50 nA and 5 uA, each read over its own period. These benches were run after the readout's resizing as well, so the empstat lines are current.

The mirror, vcm, tia_amp and tnet lines come from a run after the reference buffer, the TIA and the OUT/3 divider were resized for their mismatch budgets (doc/failures.md, Readout), at commit 2a5759f on 2026-12-25 from 02:29 to 02:42 UTC, by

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

The bench potential also answers to the row potential_cold, which fixes 0 C and 1.62 V and sweeps codes 16, 32, 53 and 63. At a crossing it therefore takes only the process and the passives of that crossing.

## Failures

The block rows and potential_error are met at every crossing where they were run. The bias started everywhere, and none of their runs took its operating point from ngspice's transient fallback (no such note in the log of any run above).

In the first run, with ngspice's default 100 Newton iterations, potential_cold fell back to the transient op at seven points at codes 52 and 63 (ff with typical passives, tt with passives high and low, ff with passives high). With 500 iterations one point was left, ff_70c_1v98_rc_high (ff transistors with high resistors and capacitors) at 0 C, 1.62 V, code 63 and Rw 100 kOhm. There the op converged only by the transient fallback, into a false state (VCM 220 mV low, 44 uA in the sensor), and the bench printed 1000 mV. 1000 iterations did not clear it either, and a 30 ms fallback pseudo-transient (`optran 0 0 0 1u 30m 0`) had not finished after 15 minutes.

A supply ramp decides whether the circuit or the solver is at fault. The power-up bench ramps VDD over 10 us from a discharged cell and runs 10 ms with gear. At that point it ends in the working state, with RE 0.50076 V (0.76 mV from its target), VCM 0.80105 V, 4.992 uA in the sensor and the readout at 675 mV (`signoff sim records/crossings.toml powerup --corner ff_70c_1v98_rc_high --at temp=0 --at vdd=1.62` at commit 9bdb0a1, code 63 and Rw 100 kOhm as the bench sets them). The false state was therefore the solver's. At 9bdb0a1 Newton reaches the same state from the bench's nodesets, through gmin stepping, and the potential bench prints 0.762 mV there. All 120 values of potential_cold at the crossings lie between 0.0865 and 0.871 mV, and no point of the run above took the transient fallback. The path that Newton takes still depends on its start, so the bench keeps its state check, which prints 1000 mV when VCM, the summing node or RE is off its target.

The lowest phase margins come with low resistors and capacitors: 65 degrees for the reference buffer at ss_0c_1v62_rc_low and 62.7 degrees for the TIA at tt_rc_low.
