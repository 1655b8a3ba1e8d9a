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
| wedrv | we_loop | wedrv_pm |
| vcm | vcm_loop | vcm_pm |
| tia_amp | tia_loop | tia_pm |
| tnet | ladder | ladder_dnl |
| cmp | cmp_trip | cmp_trip_point |
| empstat | potential (Rw 100 kOhm, 1 MOhm and 10 MOhm) | potential_error, potential_cold |

## Results

The table below was made on 2026-12-24 by the two commands of `make crossings`, run from 03:23:48 to 03:53:32 and from 03:53:39 to 03:59:07 UTC with `-j 1` in place of `-j 3` because the mismatch record held the other ngspice slots (the worker count changes no figure):

```
signoff sim -j 1 --out build/records/crossings records/crossings.toml startup copy loop we_loop vcm_loop tia_loop ladder cmp_trip potential --corner ss_0c_1v62,ss_0c_1v98,ff_70c_1v62,ff_70c_1v98,ss_70c_1v62,ff_0c_1v98,tt_rc_high,tt_rc_low,ss_0c_1v62_rc_low,ff_70c_1v98_rc_high
signoff sim -j 1 --out build/records/crossings_skew records/crossings.toml copy cmp_trip --corner sf,fs
```

The figures come from the schematic, except for the mirror and the control amplifier (ota), which the copy, loop and potential benches simulate from their layout as extracted by Magic. signoff's table labels every row "on the schematic", while the cells file of each copy, loop and potential run holds the mirror and ota as extracted by Magic. Each cell is the worst value of the row at that crossing (the highest for an upper limit, the lowest for a phase margin). A cell in bold has no working state or misses its row.

| Block | Row | Limit | ss_0c_1v62 | ss_0c_1v98 | ff_70c_1v62 | ff_70c_1v98 | ss_70c_1v62 | ff_0c_1v98 | tt_rc_high | tt_rc_low | ss_0c_1v62_rc_low | ff_70c_1v98_rc_high | sf | fs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| bias | Start-up (us) | <= 20 | 10.2 | 10.4 | 10.3 | 10.3 | 10.3 | 10.4 | 10.4 | 10.3 | 10.2 | 10.4 | not run | not run |
| mirror | Copy error (%) | <= 1 | 0.024 | 0.147 | 0.19 | 0.288 | 0.102 | 0.228 | 0.158 | 0.151 | 0.0244 | 0.291 | 0.131 | 0.176 |
| ota | Control-loop PM (deg) | >= 45 | 79 | 78 | 84.3 | 83.3 | 80.3 | 78.3 | 77.4 | 80.7 | 80.6 | 82 | not run | not run |
| wedrv | WE driver PM (deg) | >= 45 | 102.7 | 102.5 | 91.3 | 92.5 | 99.1 | 97.6 | 103 | 93.8 | 98.2 | 97.7 | not run | not run |
| vcm | Reference buffer PM (deg) | >= 45 | 61.3 | 61 | 62.8 | 62.2 | 61.3 | 62.1 | 62.9 | 60.2 | 59.8 | 63.4 | not run | not run |
| tia_amp | TIA PM (deg) | >= 45 | 65.1 | 65.7 | 61.7 | 62.1 | 63.6 | 63.7 | 66 | 60.5 | 62.2 | 64.6 | not run | not run |
| tnet | Ladder DNL (LSB) | <= 0.5 | 0.0101 | 0.00272 | 0.00389 | 0.00467 | 0.0117 | 0.00152 | 0.00442 | 0.0014 | 0.00932 | 0.00567 | not run | not run |
| cmp | Trip point (mV) | <= 0.33 | 0.0625 | 0.117 | 0.0325 | 0.0725 | 0.0275 | 0.0475 | 0.0525 | 0.0825 | 0.0725 | 0.0525 | 0.0475 | 0.107 |
| empstat | Potential error (mV) | <= 3 | 0.852 | 0.652 | 0.671 | 0.762 | 0.781 | 0.574 | 0.674 | 0.632 | 0.822 | 0.755 | not run | not run |
| empstat | Potential error at 0 C, 1.62 V (mV) | <= 3 | 0.852 | 0.852 | 0.713 | 0.713 | 0.852 | 0.713 | **no working state** | **no working state** | 0.822 | 0.735 | not run | not run |

The bench potential also answers to the row potential_cold, which fixes 0 C and 1.62 V and sweeps codes 16, 32, 52 and 63. At a crossing it therefore takes only the process and the passives of that crossing, so its three ff crossings and its three ss crossings with typical passives are the same case.

## Failures

The eight block rows and potential_error are met at every crossing where they were run. The bias started everywhere, and none of their runs took its operating point from ngspice's transient fallback.

The whole macro fails at two cases of the row potential_cold, both at Rw 100 kOhm, 0 C and 1.62 V with tt transistors:

- tt_rc_high (resistors and capacitors high), code 63. The operating point converged only by ngspice's transient fallback, into a false state with VCM 204 mV below 2 x TREF, the summing node 522 mV below VCM and 38.1 uA in the sensor. The bench prints 1000 mV for this state.
- tt_rc_low (resistors and capacitors low), code 52. The same fallback and a false state, with VCM 48 mV low, the summing node 625 mV below VCM and 38.3 uA in the sensor.

The other 118 values of potential_cold lie between 0.013 and 0.852 mV. Neither failure is a sign-off corner, and no circuit was changed for them. They stand here as open cases of the working state cold at low supply.

The lowest phase margins come with low resistors and capacitors: 59.8 degrees for the reference buffer at ss_0c_1v62_rc_low and 60.5 degrees for the TIA at tt_rc_low.
