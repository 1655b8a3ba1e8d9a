# empstat

empstat is a SKY130 hard macro: a three-electrode current-mirror potentiostat for wearable glucose and lactate sensors, with a 7-bit production gain trim. It holds the reference electrode 0.5 V below the working electrode and returns the sensor current, 50 nA to 5 uA, as V(OUT) - V(VCM) at 100 kOhm after trim. It runs from 1.62 to 1.98 V over 0 to 70 C.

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
 TREF -> [vcm] -> VCM -> [tia_amp + tnet] -> OUT      trim5..trim0, half from empstat_trim
                               | OUT/3 (trim mode)
                         [cmp] <- TREF    -> cmp_out -> empstat_trim (swap from empstat_trim)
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
| half | input | half-LSB branch of the ladder, high when untrimmed |
| tmode | input | production-test mode |
| swap | input | comparator inputs exchanged behind their input networks |
| cmp_clk, cmp_out | input, output | comparator strobe and decision |

The trim controller empstat_trim (rtl/empstat_trim.sv) sits beside the macro: clk, rst_n, start, cmp, code_in[6:0], load in; trim[5:0], half, swap, tmode, cmp_clk, done, flag out. It searches twice, the second time with the comparator's inputs swapped, and applies the mean of both codes as a 7-bit code in half-LSB units. Its clock is 100 kHz to 1 MHz. The datasheet is doc/datasheet.md.

## Results

The figures below come from `signoff run signoff/empstat.toml` in a run of `.ci/run` on a clean clone of commit a6ca99f on 2026-12-24, with an empty HOME (build/signoff/empstat/spec/values.csv; 29 minutes for the whole CI on 8 cores, which it shared with the mismatch and datasheet records). The mirror and the control amplifier are drawn in Magic (layout/core.tcl), and every bench that holds them simulates their netlist as extracted by Magic, with capacitance only. The other blocks are simulated from their xschem schematics with junction areas and estimated wire loads. signoff labels each row "on the schematic", because the configuration is of kind models. The model rows compare or read the real-number model (rtl/empstat_model.sv), whose parameters come from block runs at the same corner.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| Copy error, 50 nA to 5 uA (copy) | <= 1 % | 0.155 | 0.027 | 0.285 | met, extracted core |
| Potential error, Rw 100 k to 10 M (potential) | <= 3 mV | 0.69 | 0.89 | 0.60 | met |
| Potential error at 0 C, 1.62 V, codes 16 to 63 (potential_cold) | <= 3 mV | 0.81 | 0.89 | 0.73 | met |
| Transimpedance after trim (trim) | 98 to 102 kOhm | 99.66 | 99.52 | 100.31 | met |
| Transimpedance in use, trimmed at 27 C, 1.8 V (trim_drift) | 98 to 102 kOhm | 99.26 | 99.20 | 99.09 | met |
| Noise, 1 to 10 Hz at 1 uA (noise) | <= 100 pA | 73.9 (27 C), 72.4 (70 C) | | | met |
| Control-loop PM, Rw 100 k and 10 M (loop) | >= 45 deg | 74.0 | 72.9 | 76.2 | met, extracted core |
| Bias start-up, whole macro as load (startup) | <= 20 us | 10.7 | 12.1 | 10.4 | met |
| Quiescent current (iq) | <= 50 uA | 37.4 | | | met |
| DC sweep at mid-scale (dcsweep) | <= 2 %FS | 0.024 | | | met |
| DC sweep at 0 C, 1.62 V after a gain fit (readout_cold) | <= 2 %FS | 0.0094 | 0.0096 | 0.0083 | met |
| Voltammetry cycle (cv) | <= 2 %FS | 0.39 | 0.49 | 0.31 | met |
| TIA PM, codes 0 and 63 and trim mode (tia_loop) | >= 45 deg | 65.3 | 68.4 | 61.1 | met |
| WE driver PM, 0 to 5 uA (we_loop) | >= 45 deg | 78.1 | 84.7 | 69.3 | met |
| WE driver output impedance at 2.5 kHz (we_loop) | <= 13 Ohm | 1.44 | 1.46 | 2.35 | met |
| Reference buffer PM, 0 to 4.3 uA shunt (vcm_loop) | >= 45 deg | 66.9 | 67.0 | 66.5 | met |
| Regulated-cascode PM, 50 nA to 5 uA (rgc_loop) | >= 45 deg | 76.8 | 78.2 | 75.8 | met |
| Comparator trip point (cmp_trip) | <= 0.33 mV | 0.068 | 0.018 | 0.138 | met |
| Trim ladder DNL, 64 codes in both modes (ladder) | <= 0.5 LSB | 0.0035 | 0.010 | 0.0024 | met |
| Model against transistors, DC sweep (model) | <= 1 %FS | 0.0077 | 0.0087 | 0.0065 | met, model and extracted core |
| Model's R_T table DNL (model_rt) | <= 0.5 LSB | 0.0035 | 0.010 | 0.0024 | met, model |
| Model's R_T table, falling steps (model_rt) | 0 | 0 | 0 | 0 | met, model |
| Model's R_T at code 32 (model_rt) | 85 to 115 kOhm | 100.11 | 111.16 | 88.37 | met, model |
| Controller bench failures (logic) | 0 | 0 | | | met, model |
| Outputs unknown after reset, Icarus (logic) | 0 | 0 | | | met |
| Flow violations, DRC, routing and antenna (flow) | 0 | 0 | | | met |
| Worst setup slack, slow and fast, 5 % derate (flow) | >= 0 ns | 696.5 | | | met |
| Worst hold slack, slow and fast, 5 % derate (flow) | >= 0 ns | 0.157 | | | met |
| Copy-error sigma at 50 nA, 30 samples (copy_mc) | <= 1 % | 0.60 | | | met (stretch) |
| Control-amplifier offset sigma, 30 samples (offset_mc) | <= 2 mV | 0.55 | | | met (stretch) |

Every row of the table is met, and no bench's op falls back to ngspice's transient op. The logic, flow and quiescent rows run at tt alone, with the reasons written in the limits. The one item in signoff/pending, crossing_potential_cold, is a crossing outside the sign-off corners that CI does not run (doc/crossings.md). The datasheet (doc/datasheet.md) carries the same figures, with min, typ and max over the corners. Outside the rows, which are judged without mismatch, the trimmed transimpedance at 4 uA spreads with a sigma of 1.21 % over 30 mismatch seeds, and 2 of the 30 read outside 98 to 102 kOhm (`make mismatch` at a6ca99f, doc/mismatch.md). The comparator's offset (0.68 mV sigma) is 0.51 % of that; the rest is not separated yet (doc/failures.md).

signoff/empstat.toml plants three faults, each caught in the run above (both configurations ended in SIGNOFF PASS): RB5 of the trim ladder entered 18 um short, once against ladder_dnl and once against the model's model_rt_dnl, and a controller that drops the LSB trial of its search, against logic_bench. The drawn core passes `signoff run signoff/core.toml` (kind analog): zero DRC errors, an LVS match for mirror and ota, and core_copy_error of 0.155, 0.027 and 0.285 % at tt, ss_cold and ff_hot on the extracted netlist. The mirror is 10,201 um2 and the control amplifier 27,970 um2 (0.038 mm2 together). Two more planted faults are caught by LVS there: one MB drain strip left without its via in the layout, and MB entered with seven fingers in the schematic.

![Drawn core](doc/plots/core_layout.png)

The trim is done once at 27 C and 1.8 V, with a controller clock of 100 kHz to 1 MHz (doc/datasheet.md, Trim at production test). In use, the host loads the stored code plus a temperature offset of one code for each 12 K (+2 at 0 to 8 C down to -4 at 69 to 70 C, scripts/trim_temperature.py), because the T-network's untrimmed coefficient is +520 ppm/K at every corner. The untrimmed transimpedance at mid-scale is 100.1, 111.2 and 88.4 kOhm at tt, ss_cold and ff_hot, and the searches of the run above found codes 32, 16 and 54.

The crossings of process, supply, temperature and passives are in doc/crossings.md (`make crossings`), a 30-seed mismatch record in doc/mismatch.md (`make mismatch`), and the model's voltammetry and linearity records in doc/model.md (`make model_cv`, `make model_linearity`). `make margins` prints the saturation margins and the control amplifier's gain at 50 nA on the schematic, and `make datasheet_plots` redraws the datasheet's DC transfer, noise spectrum and trim search.

## Tools

The project needs ngspice 45 (with d_cosim and Icarus's ivlng), xschem 3.4, Magic 8.3 with the kit's sky130A technology, KLayout (for the layout plot only), Icarus Verilog 13, OpenROAD-flow-scripts with Yosys's slang front end (FLOW_HOME, /opt/orfs/flow here), python3 with its venv module (Debian's python3-venv), GNU make, the sky130A kit under PDK_ROOT, and `signoff`, the sign-off command installed on this machine (`signoff help`). Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

## Set-up

On a fresh machine these two commands do all the set-up and work:

```
make main    # whole macro at tt: DC sweep and voltammetry cycle, plots in build/plots
make test    # Python tests, then signoff run on each configuration in signoff/
```

Both targets first install numpy, pytest and matplotlib into a virtual environment under build/venv, because a distribution's python3 may refuse packages installed beside its own. The Makefile puts build/venv/bin first on PATH, so every script, and every script that signoff runs for a bench, uses it. `.ci/run` installs make, python3 and python3-venv and calls `make test`. Only `make datasheet_plots` writes doc/plots.

## Files

| Path | Contents |
|---|---|
| xschem/ | leaf cells, one schematic and symbol a cell |
| layout/ | core.tcl, the Magic script that draws mirror and ota into build/layout (`make layout`, `make layout_plot`) |
| spice/ | hand-written parents: core, tia, empstat |
| rtl/ | empstat_trim, the SAR controller, and empstat_model, the real-number model of the macro |
| benches/ | ngspice decks, the command benches (trim, model, logic, flow) and their testbenches |
| flow/ | the controller's configuration and constraints for the stock OpenROAD flow |
| records/ | configurations for the crossings and mismatch records, outside CI |
| scripts/ | copy error, trim residual, ladder DNL, temperature code, noise share and model parameter scripts, plots |
| signoff/ | the sign-off configurations (empstat, and core for the drawn cells), the locked limits and the pending list |
| doc/ | datasheet, design review table, design failures, crossings, mismatch and model records, plots |
