# Plan review table

Each finding of the plan's review and of its second review has a bench or test here. States are from the runs named in the README's results table (schematic, 2026-12-23). The failing cases, their severity and the fixes are kept in doc/design_review.rst.

| Finding | Bench or test | What it prints | State |
|---|---|---|---|
| R1 WE driver output impedance, zero-load gain | loop (control_pm at Rw 100 k and 10 M, transistor WE driver in the loop); we_loop (0, 50 nA, 5 uA) | pm_deg, zout_45hz_ohm, zout_2k5_ohm, zout_ok | control_pm and wedrv_pm met at every corner; Z_we at 2.5 kHz is 8.3, 6.9 and 16.3 Ohm at tt, ss_cold and ff_hot against the 13 Ohm aim, so ff_hot misses the aim (not a locked row) while zout_ok holds |
| R2 MA out of saturation | copy (CE 0.3, 0.5, 0.7 V, trim mode against operation at 4 uA); margins (`make margins`, schematic only, at 5 uA); cv | ma_vdsat_v, ma_margin_v, err_ce030_pct, err_ce070_pct, trim_vs_op_pct | since review F3 (2026-12-24 schematic runs): MA's Vdsat 0.137, 0.126 and 0.154 V at tt, ss_cold and ff_hot, margins 0.35 to 0.37 V; before it: margins 0.43 to 0.44 V, CE 0.3/0.7 errors 0.09 to 0.51 %, trim mode within 0.04 %; readout_cv met at every corner since review F3 (0.45, 0.57 and 0.36 %FS, 2026-12-24 schematic run) |
| R3 comparator kickback, truncating search | cmp_trip (own row cmp_trip_point); trim | trip_mv; rt_kohm | trip 0.05 to 0.10 mV at every corner, met; transimpedance met at tt and ff_hot, open at ss_cold |
| R4 reference buffer that can only sink | vcm_loop (0 to 4.3 uA of shunt current); dcsweep from 50 nA; iq at zero current | pm_deg; err_pct_fs; idd_ua | met |
| R5 regulated-cascode headroom at ss_cold | margins at ss_cold (`make margins`) | mb_margin_v, m3a_margin_v, track_margin_v | 0.37, 0.22 and 0.35 V at 5 uA (2026-12-24 schematic run), met; M4 is now a native pair (doc/design_review.rst) |
| R6 trim code lost at reset | dcsweep point at code 40; empstat_trim's code_in and load | loaded_rt_kohm | 105.0 kOhm at code 40 against 100.0 at 32 (8 codes of 0.62 %); the logic bench case is still to build |
| R7 noise budget at 70 C | noise at 27 and 70 C | irms_pa and share_BLOCK_pa | 77.1 and 75.8 pA at tt, met, the control amplifier's share 36.6 and 35.4 pA against its 35 pA line since review F3 (2026-12-24 schematic run; 87.2 and 84.9 pA with a 55 to 59 pA share before); the mirror's share is 46.3 and 43.5 pA against its 40 pA line |
| R8 trim budget lines | trim, reading at 4 uA with tmode low after the search | rt_3995n_kohm and rt_kohm | 100.06, 100.02 and 99.37 kOhm at 4 uA; the row is open at ss_cold, where the 5 uA reading has no value |
| R9 reverse current in voltammetry | cv at Rw 200 kOhm | imin_ua | cell current stays at 0.50 uA or more; the model's clip and the datasheet's scan-rate limit are still to build |
| R10 res_high_po noise | noise | share_bench_pa | no action needed; the 10 kOhm sources and the cell add 2.2 pA |
| S1 transimpedance off the trim current | trim, readings at 50 nA, 1, 4 and 5 uA | rt_kohm (farthest from 100), zero_mv | 99.68 kOhm at 50 nA at tt; zero reading -0.025 mV |
| S2 drift after a nominal trim | trim_drift (own row transimpedance_in_use) | rt_kohm | 98.0 to 102.6 kOhm, missed, open |
| S3 first bit decided before CE settles | trim with 200 pF on CE starting near 0 V | code, tdone_us | 64 cycles of 1 us after tmode rises; codes 32, 16, 52 found |
| S4 start-up row passed by a dead bias | startup | op_ok, settle_us | conducting op checked (0.6 to 1.5 uA); 10.1 to 10.4 us, met |
