# empstat

empstat is a SKY130 hard macro: a three-electrode current-mirror potentiostat for wearable glucose and lactate sensors, with a 6-bit production gain trim. It holds the reference electrode 0.5 V below the working electrode and returns the sensor current, 50 nA to 5 uA, as V(OUT) - V(VCM) at 100 kOhm after trim. It runs from 1.62 to 1.98 V over 0 to 70 C.

The signal path is built on a split-length regulated-cascode mirror. A folded-cascode control amplifier drives the gate of the mirror's input device at the counter electrode, the copy device's drain is regulated to CE by a native pair whose tail tracks the copy current, and the cascode is split into a saturated upper device over a triode lower one with a W/L ratio of 4. The copy goes into a two-stage Miller TIA with a res_high_po T-network whose shunt leg is the trim ladder.

```
 VWEB -> [wedrv] ----------------> WE ---+
                                          | cell: Rw || Cw
 VSET -> [ota: control amplifier] <- RE -+
               | gate                     | Rc || Cc
               v                          |
           [mirror]  CE <-----------------+
               | copy (sinks I)
               v
 TREF -> [vcm] -> VCM -> [tia_amp + tnet] -> OUT      trim5..trim0 from empstat_trim
                               | OUT/3
                         [cmp] <- TREF    -> cmp_out -> empstat_trim
 [bias]: beta multiplier with start-up, 1 uA into each block
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| WE, RE, CE | analog | electrodes |
| VSET | input | RE target, through 10 kOhm |
| VWEB | input | WE bias (1.0 V), through 10 kOhm |
| TREF | input | 0.4 V trim reference, through 10 kOhm |
| OUT, VCM | output | V(OUT) - V(VCM) = R_T x I, VCM = 2 x TREF |
| trim5 .. trim0 | input | shunt-ladder code, 100000 when untrimmed |
| tmode | input | production-test mode |
| cmp_clk, cmp_out | input, output | comparator strobe and decision |

The trim controller empstat_trim (rtl/empstat_trim.sv) sits beside the macro: clk, rst_n, start, cmp, code_in[5:0], load in; trim[5:0], tmode, cmp_clk, done out.

## Results

All figures below are from the schematic (xschem netlists of the leaf cells with junction areas and estimated wire loads, hand-written SPICE parents), taken from `signoff run signoff/empstat.toml` in the CI run of commit f167118 on 2026-12-23 (build/signoff/empstat/spec/values.csv). No block is drawn yet, so no figure comes from an extracted layout, and the real-number model is not written yet, so none comes from the model.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| Copy error, 50 nA to 5 uA (copy) * | <= 1 % | 0.15 | no value | 0.28 | ss_cold open |
| Potential error, Rw 100 k to 10 M (potential) * | <= 3 mV | 0.67 | 0.27 (10 M only) | 0.77 | ss_cold open |
| Transimpedance after trim (trim) * | 98 to 102 kOhm | 99.63 | 99.57 | 98.96 | met |
| Transimpedance in use, trimmed at 27 C, 1.8 V (trim_drift) | 98 to 102 kOhm | 98.1 to 102.6 | 98.2 to 102.6 | 98.0 to 102.1 | open |
| Noise, 1 to 10 Hz at 1 uA (noise) * | <= 100 pA | 77.1 (27 C), 75.8 (70 C) | | | met |
| Control-loop PM, Rw 100 k and 10 M (loop) * | >= 45 deg | 79.7 | 89.9 (10 M only) | 85.6 | ss_cold open |
| Bias start-up (startup) | <= 20 us | 10.4 | 10.1 | 10.3 | met |
| Quiescent current (iq) * | <= 50 uA | 37.3 | | | met |
| DC sweep at mid-scale (dcsweep) * | <= 2 %FS | 0.028 | | | met |
| Voltammetry cycle (cv) * | <= 2 %FS | 0.45 | 0.57 | 0.36 | met |
| TIA PM, codes 0 and 63 and trim mode (tia_loop) | >= 45 deg | 67.8 | 70.3 | 64.4 | met |
| WE driver PM, 0 to 5 uA (we_loop) * | >= 45 deg | 98.8 | 106.3 | 86.9 | met |
| Reference buffer PM, 0 to 4.3 uA shunt (vcm_loop) | >= 45 deg | 62.8 | 63.3 | 62.3 | met |
| Regulated-cascode PM, 50 nA to 5 uA (rgc_loop) * | >= 45 deg | 82.0 | no value | 81.7 | ss_cold open |
| Comparator trip point (cmp_trip) | <= 0.33 mV | 0.053 | 0.053 | 0.098 | met |
| Copy-error sigma at 50 nA, 30 samples (copy_mc) * | <= 1 % | 0.66 | | | met (stretch) |
| Control-amplifier offset sigma, 30 samples (offset_mc) * | <= 2 mV | 0.51 | | | met (stretch) |

Rows marked * were re-run on the schematic on 2026-12-24 with `signoff sim signoff/empstat.toml BENCH` (tt, ss_cold and ff_hot; potential at Rw 100 k, 1 M and 10 M, loop at 100 k and 10 M, noise at tt, 27 and 70 C; copy_mc and offset_mc with `--samples 30` at tt; cv and trim at the three corners), after the control-amplifier and mirror resizing of review F3 and with the core benches loaded by the reference buffer and the TIA (review F5); the other rows are from the CI run above. Since F5 the copy, rgc_loop and loop benches at ss_cold meet the same convergence failure as the macro (doc/failures.md). `make margins` prints the saturation margins and the control amplifier's gain at 50 nA on the schematic (ff_hot: MC2 0.049 V, MN2A 0.080 V, gain 230).

The in-use row reads 0 and 70 C at 1.62 and 1.98 V; the spread comes from the temperature coefficient of res_high_po, and at 0 C, 1.62 V the readings at 4 and 5 uA have no value for the reason below.

"No value" means that ngspice's operating point does not converge at that corner and falls back to a transient operating point that lands in a false state (doc/failures.md). Those rows stand in signoff/pending. The model agreement, logic bench, reset test and flow rows are not built yet and stand there too.

The untrimmed transimpedance at mid-scale is 100.0, 111.0 and 88.3 kOhm at tt, ss_cold and ff_hot (`signoff sim signoff/empstat.toml tia_dc --corner tt,ss_cold,ff_hot`, schematic), and the search in the same CI run found codes 32, 16 and 52.

## Tools

The project needs ngspice 45 (with d_cosim and Icarus's ivlng), xschem 3.4, Icarus Verilog 13, python3 with numpy, pytest and matplotlib, GNU make, the sky130A kit under PDK_ROOT, and `signoff`, the sign-off command installed on this machine (`signoff help`). Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

## Set-up

On a fresh machine these two commands do all the set-up and work:

```
make main    # whole macro at tt: DC sweep and voltammetry cycle, plots in doc/plots
make test    # Python tests, then signoff run on each configuration in signoff/
```

Both targets install the Python packages first. `.ci/run` installs make and calls `make test`.

## Files

| Path | Contents |
|---|---|
| xschem/ | leaf cells, one schematic and symbol a cell |
| spice/ | hand-written parents: core, tia, empstat |
| rtl/ | empstat_trim, the SAR controller |
| benches/ | ngspice decks, and the trim command bench |
| scripts/ | copy error, trim residual and noise share measurements, plots |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | plan review table, design failures, plots |
