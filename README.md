# empstat

empstat is a SKY130 hard macro: a three-electrode current-mirror potentiostat for wearable glucose and lactate sensors, with a 7-bit production gain trim. It holds the reference electrode 0.5 V below the working electrode and returns the sensor current, 50 nA to 5 uA, as V(OUT) - V(VCM) at 100 kOhm after trim. It runs from 1.62 to 1.98 V over 0 to 70 C.

The signal path is built on a split-length regulated-cascode mirror. A folded-cascode control amplifier drives the gate of the mirror's input device at the counter electrode, the copy device's drain is regulated to CE by a native pair whose tail tracks the copy current, and the cascode is split into a saturated upper device over a triode lower one with a W/L ratio of 4. The copy goes into a two-stage Miller TIA with a res_high_po T-network whose shunt leg is the trim ladder. WE is driven on chip by a Miller buffer that stays quiet with anything from 2 pF to 100 nF between WE and VSS (leads, shields, protection devices, a board filter).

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

The figures below come from `signoff run signoff/empstat.toml` in a run of `.ci/run` on a clean clone of commit 71ecc32 on 2026-12-25, with an empty HOME and only the system folders on PATH (build/signoff/empstat/spec/values.csv). The whole CI took 15.5 minutes on 8 cores, with `make test` running both configurations side by side: empstat took 871 s and core 19 s, and both ended in SIGNOFF PASS. The mirror and the control amplifier are drawn in Magic (layout/core.tcl), and every bench that holds them simulates their netlist as extracted by Magic, with capacitance only. The other blocks are simulated from their xschem schematics. signoff labels each row "on the schematic", because the configuration is of kind models. The model rows compare or read the real-number model (rtl/empstat_model.sv), whose parameters come from block runs at the same corner.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| Copy error, 50 nA to 5 uA (copy) | <= 1 % | 0.155 | 0.027 | 0.285 | met, extracted core |
| Potential error, Rw 100 k to 10 M (potential) | <= 3 mV | 0.69 | 0.89 | 0.60 | met |
| Potential error at 0 C, 1.62 V, codes 16 to 63 (potential_cold) | <= 3 mV | 0.81 | 0.89 | 0.73 | met |
| Transimpedance after both searches (trim) | 98 to 102 kOhm | 99.83 | 99.64 | 100.45 | met |
| Transimpedance in use, trimmed at 27 C, 1.8 V (trim_drift) | 98 to 102 kOhm | 99.42 | 99.32 | 101.0 | met |
| Transimpedance at 4 uA, mismatch seed 8 (trim_seed) | 99.5 to 100.5 kOhm | 99.77 | | | met |
| That seed's comparator offset at the tap (trim_seed) | >= 1 mV | 1.22 | | | met |
| Noise, 1 to 10 Hz at 1 uA (noise) | <= 100 pA | 72.4 (27 C), 70.9 (70 C) | | | met |
| Control-loop PM, Rw 100 k and 10 M (loop) | >= 45 deg | 74.3 | 73.3 | 76.4 | met, extracted core |
| Bias start-up, whole macro as load (startup) | <= 20 us | 10.7 | 12.2 | 10.4 | met |
| Quiescent current (iq) | <= 50 uA | 37.4 | | | met |
| DC sweep at mid-scale (dcsweep) | <= 2 %FS | 0.018 | | | met |
| DC sweep at 0 C, 1.62 V after a gain fit (readout_cold) | <= 2 %FS | 0.0078 | 0.0080 | 0.0072 | met |
| Voltammetry cycle (cv) | <= 2 %FS | 0.38 | 0.51 | 0.31 | met |
| TIA PM, codes 0 and 63 and trim mode (tia_loop) | >= 45 deg | 76.7 | 80.5 | 69.7 | met |
| WE driver PM, 0 to 5 uA (we_loop) | >= 45 deg | 113.8 | 115.5 | 111.0 | met |
| WE driver output impedance at 2.5 kHz (we_loop) | <= 13 Ohm | 2.52 | 3.35 | 2.83 | met |
| WE driver ringing after a 0.1 mV kick (we_loop) | <= 0.01 mV | 9.9e-6 | 5.2e-5 | 1.1e-6 | met |
| WE driver ringing with 2 pF to 100 nF at WE (we_kick) | <= 0.01 mV | 6.3e-4 | 5.6e-4 | 4.0e-4 | met |
| Reference buffer PM, 0 to 4.3 uA shunt (vcm_loop) | >= 45 deg | 70.7 | 72.8 | 67.7 | met |
| Regulated-cascode PM, 50 nA to 5 uA (rgc_loop) | >= 45 deg | 77.9 | 79.1 | 77.0 | met, extracted core |
| Comparator trip point, both swap positions, single strobes (cmp_trip) | <= 0.33 mV | 0.0049 | 0.038 | 0.118 | met |
| Trim ladder DNL, 64 codes in both modes (ladder) | <= 0.5 LSB | 0.0035 | 0.010 | 0.0024 | met |
| Supply step, readout back within 1 % (supply_step) | <= 2 ms | 1.01 | 1.05 | 0.99 | met |
| Supply step, WE peak-to-peak over the last ms (supply_step) | <= 1 mV | 4.0e-8 | 2.4e-8 | 2.5e-8 | met |
| Supply step's first edge at 2 ns steps, WE (supply_step) | <= 1 mV | 3.1e-4 | 5.4e-3 | 9.5e-5 | met |
| Setpoint steps, overshoot (setpoint_step) | <= 30 % | 5.6 | 5.5 | 6.0 | met |
| Setpoint steps, swing over the last ms (setpoint_step) | <= 1 % | 0.0088 | 0.0084 | 0.012 | met |
| Setpoint steps settled within 1 % (setpoint_step) | 1 | 1 | 1 | 1 | met |
| Model against transistors, DC sweep (model) | <= 1 %FS | 0.0075 | 0.0079 | 0.015 | met, model and extracted core |
| Model's R_T table DNL (model_rt) | <= 0.5 LSB | 0.0035 | 0.010 | 0.0024 | met, model |
| Model's R_T table, falling steps (model_rt) | 0 | 0 | 0 | 0 | met, model |
| Model's R_T at code 32 (model_rt) | 85 to 115 kOhm | 100.1 | 111.2 | 88.4 | met, model |
| Controller bench failures (logic) | 0 | 0 | | | met, model |
| Outputs unknown after reset, Icarus (logic) | 0 | 0 | | | met |
| Flow violations, DRC, routing and antenna (flow) | 0 | 0 | | | met |
| Worst setup slack, slow and fast, 5 % derate (flow) | >= 0 ns | 693.7 | | | met |
| Worst hold slack, slow and fast, 5 % derate (flow) | >= 0 ns | 0.180 | | | met |
| Copy-error sigma at 50 nA, 30 samples (copy_mc) | <= 1 % | 0.60 | | | met (stretch) |
| Control-amplifier offset sigma, 30 samples (offset_mc) | <= 2 mV | 0.55 | | | met (stretch) |

Every row is met, and no bench's op falls back to ngspice's transient op. The trim bench runs its two searches as two parallel ngspice runs, and both end at the same code at every corner (32, 16 and 53), so N is 65, 33 and 107. The macro's long transients (voltammetry, start-up, power-up, the trim searches and the step benches) integrate with gear. signoff/pending lists the cells and the assembled macro that are not drawn yet.

Under mismatch, the two swapped searches hold the trim to the plan's budgets in the model record over 30 seeds at tt (`make mismatch_model` at d81ee67, doc/mismatch.md): R_T at 4 uA 0.25 % sigma, the output at zero current 0.38 mV sigma, and R_T at 50 nA with the production zero reading subtracted 0.40 % sigma. The transistor macro trimmed at seeds 1, 2, 3 and 8 reads 99.54 to 99.91 kOhm at 4 uA. At those seeds the model's comparator trips agree with the transistors' within 0.047 mV at the tap in both swap positions, against the plan's 0.13 mV, and its R_T at the transistors' stored codes within 0.001 %, against 0.1 % (records/mismatch.toml, agreement_1 to agreement_8, at 4f61bbf, doc/mismatch.md). Before the comparator's TREF side carried 40 fF to match the tap's wiring, the strobed comparator tripped 0.49 mV above TREF in both positions, which the swap cannot cancel and the old ramp bench did not show (doc/failures.md, Bias and comparator).

signoff/empstat.toml plants four faults, each caught in the run above: RB5 of the trim ladder entered 18 um short, once against ladder_dnl and once against the model's model_rt_dnl, a controller that drops the LSB trial of its search, and one whose second search does not invert the swapped comparator's decisions, both against logic_bench. The drawn core passes `signoff run signoff/core.toml` (kind analog): zero DRC errors, an LVS match for mirror and ota, and two planted layout and schematic faults caught by LVS. The mirror is 10,201 um2 and the control amplifier 27,970 um2 (0.038 mm2 together).

![Drawn core](doc/plots/core_layout.png)

The trim is done once at 27 C and 1.8 V, with a controller clock of 100 kHz to 1 MHz (doc/datasheet.md, Trim at production test). The host stores the 7-bit code and the zero-current reading, subtracts that reading from every reading, and in use loads the stored code plus two units for each code of temperature offset (one code for each 12 K, scripts/trim_temperature.py), because the T-network's untrimmed coefficient is +520 ppm/K at every corner.

The crossings of process, supply, temperature and passives are in doc/crossings.md (`make crossings`), the mismatch records in doc/mismatch.md (`make mismatch`, `make mismatch_model`, `make mismatch_transistors`, `make mismatch_shares`, `make mismatch_blocks`), and the model's voltammetry and linearity records in doc/model.md (`make model_cv`, `make model_linearity`). The control loop, the regulated cascode, the reference buffer and the TIA are kicked at fine time steps by `make kicks` (doc/failures.md, Macro). `make margins` prints the saturation margins and the control amplifier's gain at 50 nA on the schematic, and `make datasheet_plots` redraws the datasheet's plots.

## Tools

The project needs ngspice 45 (with d_cosim and Icarus's ivlng), xschem 3.4, Magic 8.3 with the kit's sky130A technology, KLayout (for the layout plot only), Icarus Verilog 13, OpenROAD-flow-scripts with Yosys's slang front end (FLOW_HOME, /opt/orfs/flow here), python3 with its venv module (Debian's python3-venv), GNU make, the sky130A kit under PDK_ROOT, and `signoff`, the sign-off command installed on this machine (`signoff help`). Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

## Set-up

On a fresh machine these two commands do all the set-up and work:

```
make main    # layout, then the whole macro at tt: DC sweep and voltammetry cycle, plots in build/plots
make test    # Python tests, then signoff run on every configuration in signoff/, side by side
```

Both targets first install numpy, pytest and matplotlib into a virtual environment under build/venv, because a distribution's python3 may refuse packages installed beside its own. The Makefile puts build/venv/bin first on PATH, so every script, and every script that signoff runs for a bench, uses it. `make test` starts every configuration at once and lets each run to its end even when another fails, prints each one's log and wall time as it ends, and fails if any failed. `.ci/run` installs make, python3 and python3-venv and runs `make main`, then `make test`. Only `make datasheet_plots` writes doc/plots.

## Files

| Path | Contents |
|---|---|
| xschem/ | leaf cells, one schematic and symbol a cell |
| layout/ | one Magic script a leaf cell over lib.tcl, the shared drawing helpers; each draws its cell into build/layout (`make layout`, `make layout_plot`) |
| spice/ | hand-written parents: core, tia, empstat |
| rtl/ | empstat_trim, the SAR controller, and empstat_model, the real-number model of the macro |
| benches/ | ngspice decks, the command benches (trim, model, logic, flow) and their testbenches |
| flow/ | the controller's configuration and constraints for the stock OpenROAD flow |
| records/ | configurations for the crossings, mismatch and kick records, outside CI |
| scripts/ | copy error, trim residual, ladder DNL, temperature code, noise share, block share, model parameter, seed-parameter and kick residual scripts, plots |
| signoff/ | the sign-off configurations (empstat for the macro, and one for each drawn cell: core, bias, wedrv, vcm, tia, cmp), the locked limits and the pending list |
| doc/ | datasheet, design review table, design failures, crossings, mismatch and model records, plots |
