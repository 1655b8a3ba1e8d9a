# empstat

empstat is a SKY130 hard macro: a three-electrode current-mirror potentiostat for wearable glucose and lactate sensors, with a 7-bit production gain trim. It holds the reference electrode 0.5 V below the working electrode and returns the sensor current, 50 nA to 5 uA, as V(OUT) - V(VCM) at 100 kOhm after trim. It runs from 1.62 to 1.98 V over 0 to 70 C.

The signal path is built on a split-length regulated-cascode mirror. A folded-cascode control amplifier drives the gate of the mirror's input device at the counter electrode, the copy device's drain is regulated to CE by a native pair whose tail tracks the copy current, and the cascode is split into a saturated upper device over a triode lower one with a W/L ratio of 4. The copy goes into a two-stage Miller TIA with a res_high_po T-network whose shunt leg is the trim ladder. WE is driven on chip by a Miller buffer that is stable with anything from 2 pF to 100 nF between WE and VSS (leads, shields, protection devices, a board filter); with the larger capacitances its step response rings for several cycles.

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
| OUT, VCM | output | V(OUT) - V(VCM) = R_T x I, VCM = 2 x TREF; each drives a high-impedance input only |
| trim5 .. trim0 | input | shunt-ladder code, 100000 when untrimmed |
| half | input | half-LSB branch of the ladder, high when untrimmed |
| tmode | input | production-test mode |
| swap | input | comparator inputs exchanged behind their input networks |
| cmp_clk, cmp_out | input, output | comparator strobe and decision |

The trim controller empstat_trim (rtl/empstat_trim.sv) sits beside the macro: clk, rst_n, start, cmp, code_in[6:0], load in; trim[5:0], half, swap, tmode, cmp_clk, done, flag out. It searches twice, the second time with the comparator's inputs swapped, and applies the mean of both codes as a 7-bit code in half-LSB units. Its clock is 100 kHz to 1 MHz. The datasheet is doc/datasheet.md.

## Results

The figures below come from `signoff run signoff/empstat.toml` in a run of `.ci/run` on a clean clone of commit fdc21c9 on 2026-12-26 from 06:53 to 07:25 UTC, with an empty HOME and only the system folders on PATH (build/signoff/empstat/spec/table.md). Every leaf cell is drawn, and every bench simulates the macro with all eight cells as extracted by Magic, with capacitance only, and with the wire-load estimates between the cells. signoff labels most rows "on the schematic" because the configuration is of kind models; the netlists it simulated are the extracted ones. The model rows compare or read the real-number model (rtl/empstat_model.sv), whose parameters come from block runs at the same corner.

Every row was met at every corner, and every configuration ended in SIGNOFF PASS. The run took 33 minutes on 8 cores: empstat 1859 s, cmp 916 s, and the other configurations 24 to 62 s.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| mirror copy error, 50 nA to 5 uA, no mismatch, on the extracted core once drawn | at most 1 | 0.28524 | % | ff_hot | 0.026988 | 0.28524 | met |
| cell potential error against the setpoint, untrimmed, no mismatch, across the Rw range | at most 3 | 0.873 | mV | ss_cold rw=100000.0 | 0.051805 | 0.873 | met on the schematic |
| transimpedance after the SAR trim, controller in d_cosim, no mismatch | at least 98, at most 102 | 99.512 | kOhm | ss_cold | 99.512 | 100.45 | met on the schematic |
| input-referred current noise, 1 to 10 Hz, 1 uA, Rw 500 kOhm with 1 uF, from .noise on the schematic | at most 100 | 72.527 | pA | tt temp=27 | 70.966 | 72.527 | met on the schematic |
| control-loop phase margin at both Rw extremes, transistor WE driver in the loop, on the extracted core once drawn | at least 45 | 73.113 | deg | ss_cold rw=100000.0 | 73.113 | 89.868 | met |
| bias within 1% of its final value, from the start of a 10 us supply ramp | at most 20 | 12.72 | us | ss_cold | 10.537 | 12.72 | met on the schematic |
| supply current at zero sensor current, from a transient | at most 50 | 37.368 | uA | tt | 37.368 | 37.368 | met on the schematic |
| mismatch sigma of the copy error at 50 nA | at most 1 | 0.64696 | % | tt, sigma of 30 samples | 0.64696 | 0.64696 | met (stretch) |
| mismatch sigma of the control-amplifier offset | at most 2 | 0.74483 | mV | tt, sigma of 30 samples | 0.74483 | 0.74483 | met (stretch) |
| whole macro, DC current sweep 50 nA to 5 uA, mid-scale code, error of V(OUT)-V(VCM) against 100 kOhm x I, share of 0.5 V | at most 2 | 0.051011 | %FS | tt | 0.00036696 | 0.051011 | met on the schematic |
| whole macro, one triangular cycle of +-0.2 V at 1 V/s, Rw 200 kOhm, readout against the cell current after one gain fit, share of 5 uA | at most 2 | 0.81522 | %FS | ss_cold | 0.58881 | 0.81522 | met on the schematic |
| TIA loop phase margin, trim codes 0 and 63 | at least 45 | withdrawn, below | deg | |  | | met |
| WE driver loop phase margin at 0, 50 nA and 5 uA load | at least 45 | 111.14 | deg | ff_hot | 111.14 | 116.13 | met |
| reference buffer loop phase margin from zero to the largest shunt current | at least 45 | withdrawn, below | deg | |  | | met |
| regulated-cascode local loop phase margin, 50 nA to 5 uA | at least 45 | 77.09 | deg | ff_hot | 77.09 | 82.757 | met |
| real-number model against the transistor macro over the DC sweep, share of 5 uA full scale | at most 1 | 0.01778 | %FS | ff_hot | 0.009066 | 0.01778 | met on the schematic |
| self-checking bench of the SAR controller around the model | at most 0 | 0 | | tt | 0 | 0 | met on the schematic |
| outputs left unknown after reset, in Icarus | at most 0 | 0 | | tt | 0 | 0 | met on the schematic |
| DRC and routing violations of the stock OpenROAD flow | at most 0 | 0 | | tt | 0 | 0 | met |
| worst setup slack at slow and fast corners, 5% derate | at least 0 | 693.71 | ns | tt | 693.71 | 693.71 | met |
| worst hold slack at slow and fast corners, 5% derate | at least 0 | 0.1801 | ns | tt | 0.1801 | 0.1801 | met |
| transimpedance at 4 uA after both searches, with mismatch at one fixed seed, against the plan's 0.5 % sigma at the trim point | at least 99.5, at most 100.5 | 100 | kOhm | tt | 100 | 100 | met on the schematic |
| the seed's comparator offset at the tap, half the difference of its trips in both swap positions, measured in the same macro | at least 1 | 1.6406 | mV | tt | 1.6406 | 1.6406 | met on the schematic |
| the model's R_T over all 64 codes in operation, from the T-network's block run, worst step against the mean step | at most 0.5 | 0.0074785 | LSB | ff_hot | 0.0041296 | 0.0074785 | met |
| steps of the model's R_T table that do not rise | at most 0 | 0 | | tt | 0 | 0 | met |
| the model's untrimmed R_T at code 32, which the resistor corners and 0 to 70 C of drift may move this far | at least 85, at most 115 | 88.476 | kOhm | ff_hot | 88.476 | 111.25 | met |
| comparator trip point against TREF through the OUT/3 tap and 10 kOhm, magnitude | at most 0.33 | 0.26465 | mV | ff_hot | 0.024414 | 0.26465 | met on the schematic |
| code trimmed at 27 C and 1.8 V on each process and resistor corner, read there and at 0 and 70 C and 1.62 and 1.98 V, 50 nA to 5 uA | at least 98, at most 102 | 101.09 | kOhm | ff_hot | 99.546 | 101.09 | met on the schematic |
| searches of the SAR trim that end at code 0 or 63, flag at done | at most 0 | 0 | | tt | 0 | 0 | met on the schematic |
| searches that end at code 0 or 63, flag at done, trim at 27 C and 1.8 V on each process and resistor corner | at most 0 | 0 | | tt | 0 | 0 | met on the schematic |
| trim ladder, all 64 codes in trim mode and in operation, worst step against the mean step | at most 0.5 | 0.007448 | LSB | ff_hot | 0.004152 | 0.007448 | met |
| cell potential error at 0 C and 1.62 V, at the trimmed codes and code 63, across the Rw range | at most 3 | 0.873 | mV | ss_cold code=19 rw=100000.0 temp=0 vdd=1.62 | 0.077583 | 0.873 | met on the schematic |
| whole macro at 0 C and 1.62 V, DC sweep 50 nA to 5 uA at the trimmed codes and code 63, error after one gain fit, share of 5 uA | at most 2 | 0.01076 | %FS | ss_cold code=63 temp=0 vdd=1.62 | 0.0037881 | 0.01076 | met on the schematic |
| WE driver on the cell with 2 pF pads, peak-to-peak from 14 to 19 us after a 0.1 mV step on VWEB, at 0, 50 nA and 5 uA load | at most 0.01 | 6.1407e-05 | mV | ss_cold | 1.8755e-06 | 6.1407e-05 | met |
| WE driver on the cell with 2 pF, 20 pF, 200 pF, 1, 3, 10, 30 and 100 nF from WE to VSS, at 0, 50 nA and 5 uA load, worst peak-to-peak after a 0.1 mV step on VWEB, read from five periods after the step for five periods (at least 12 and 5 us) at steps of a 200th of the period, which is 2 pi sqrt(L C) with L the largest Im(Zout)/w of the driver from 1 kHz to 2 MHz at that load | at most 0.01 | 0.0010528 | mV | tt | 0.00070685 | 0.0010528 | met |
| WE driver output impedance at 2.5 kHz with 5 uA load, a fifth of the cell's impedance at the control loop's crossover | at most 13 | 3.584 | Ohm | ss_cold | 2.747 | 3.584 | met |
| readout back within 1 % of its value before each supply step (10 us edges, 1.62 to 1.98 V both ways and from the corner's own supply), 1 uA, Rw 500 kOhm with 1 uF | at most 2 | 1.0181 | ms | ss_cold | 0.27766 | 1.0181 | met on the schematic |
| WE peak-to-peak over the last millisecond after each supply step, so no sustained swing | at most 1 | 5.1427e-08 | mV | ff_hot | 2.5901e-08 | 5.1427e-08 | met on the schematic |
| WE peak-to-peak over the last 10 us of a 40 us run across the first supply step, at 2 ns time steps, so no swing of the WE driver's own loop | at most 1 | 0.0057106 | mV | ss_cold | 3.624e-05 | 0.0057106 | met on the schematic |
| RE overshoot beyond a falling VSET step, as a share of the step: -10 mV at Rw 100 kOhm and 10 MOhm, -0.2 V at Rw 200 kOhm | at most 30 | 5.9897 | % | ff_hot | 0 | 5.9897 | met on the schematic |
| RE peak-to-peak over the last millisecond after each setpoint step, as a share of the step; 1 % is the settling band, so a swing inside it cannot be told from settling and one above it would never settle | at most 1 | 0.013388 | % | ff_hot | 1.2808e-08 | 0.013388 | met on the schematic |
| RE within 1 % of the step around its expected final value (before the step plus the step) through the last millisecond of each run, from a working state | at least 1 | 1 | | tt | 1 | 1 | met on the schematic |

signoff printed the tia_pm and vcm_pm rows as met, but their figures are withdrawn as phase margins, here and in the cell table below. The TIA has two feedback paths, the T-network into the summing node and the shunt leg into VCM, the amplifier's other input, and tia_loop breaks the loop at the inverting input only, which leaves the path through VCM closed. vcm_loop reads the reference buffer's loop gain from its closed loop, which holds for a single loop, while the TIA, at code 63 only, closes a second one through VCM. Neither bench breaks its loop where all its feedback paths pass, at codes 0 and 63, and no margin is given for these two loops. The WE driver's margin holds with the 2 pF pads alone on WE; it is stable with up to 100 nF there, but its step response then rings for several cycles.

The trim bench's searches end at codes 32 and 32, 19 and 18, and 50 and 50 at tt, ss_cold and ff_hot (N = 65, 38 and 101), each at the corner's own temperature and supply. Trimmed at 27 C and 1.8 V (trim_drift), they store N = 65, 35 and 109. No search ends at code 0 or 63, and no bench's op falls back to ngspice's transient op. The macro's long transients (voltammetry, start-up, power-up, the trim searches and the step benches) integrate with gear. signoff/pending lists the assembled macro, which is not drawn yet, and the in-use reading at 50 nA on fs at 70 C, which misses its row in the crossings record (doc/crossings.md, In-use trim).

Under mismatch, the two swapped searches hold the trim to the plan's budgets in the model record over 30 seeds at tt (`make mismatch_model` at d81ee67, doc/mismatch.md): R_T at 4 uA 0.25 % sigma, the output at zero current 0.38 mV sigma, and R_T at 50 nA with the production zero reading subtracted 0.40 % sigma. The transistor macro trimmed at seeds 1, 2, 3 and 8 reads 99.54 to 99.91 kOhm at 4 uA. At those seeds the model's comparator trips agree with the transistors' within 0.047 mV at the tap in both swap positions, against the plan's 0.13 mV, and its R_T at the transistors' stored codes within 0.001 %, against 0.1 % (records/mismatch.toml, agreement_1 to agreement_8, at 4f61bbf, doc/mismatch.md). These records predate the widened ladder and were not run again. Before the comparator's TREF side carried 40 fF to match the tap's wiring, the strobed comparator tripped 0.49 mV above TREF in both positions, which the swap cannot cancel and the old ramp bench did not show (doc/failures.md, Bias and comparator).

signoff/empstat.toml plants four faults: the unit length of RB5 and RB4 in the drawn T-network entered as 25.072 um instead of 27.052 um, once against ladder_dnl and once against the model's model_rt_dnl, a controller that drops the LSB trial of its search, and one whose second search does not invert the swapped comparator's decisions, both against logic_bench. The same run caught all four: ladder_dnl and model_rt_dnl read 1.10 LSB at ff_hot against 0.5 LSB (extracted T-network), and logic_bench 811 and 650 failed checks. Every leaf cell is drawn in Magic, each by its own script under layout/, and passes its own configuration (kind analog) in the same run: zero DRC errors in Magic and KLayout, an LVS match, and its locked row on the extracted cell (bias_startup, wedrv_pm, vcm_pm, tia_pm, and the project's own cmp_trip_point on the comparator). The core's and the TIA's configurations each plant a layout fault, an MB drain strip without its via and a ladder leg's unit left out, both caught by LVS.

| Cell | Configuration | Area (um2) | Wiring (fF) | Row on the extracted cell | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| bias | bias | 3,883 | 285 | bias_startup (us, <= 20) | 10.9 | 12.6 | 10.6 |
| wedrv | wedrv | 42,028 | 5,382 | wedrv_pm (deg, >= 45) | 113.9 | 115.8 | 111.1 |
| ota | core | 27,970 | 1,428 | core_copy_error with mirror (%, <= 1) | 0.155 | 0.027 | 0.285 |
| mirror | core | 10,201 | 320 | | | | |
| vcm | vcm | 20,624 | 2,756 | vcm_pm (deg, >= 45) | withdrawn | withdrawn | withdrawn |
| tia_amp | tia | 20,495 | 2,796 | tia_pm with tnet (deg, >= 45) | withdrawn | withdrawn | withdrawn |
| tnet | tia | 28,661 | 245 | | | | |
| cmp | cmp | 15,721 | 1,432 | cmp_trip_point (mV, <= 0.33) | 0.048 | 0.095 | 0.196 |

The leaf cells take 0.170 mm2 together, inside the plan's 0.20 mm2 and above its 0.15 mm2 aim (doc/datasheet.md, Layout).

![Drawn leaf cells](doc/plots/cells_layout.png)

The trim is done once at 27 C and 1.8 V, with a controller clock of 100 kHz to 1 MHz (doc/datasheet.md, Trim at production test). The host stores the 7-bit code and the zero-current reading, subtracts that reading from every reading, and in use loads the stored code plus two units for each code of temperature offset (one code for each 14.4 K, scripts/trim_temperature.py), because the T-network's untrimmed coefficient is +513 to +515 ppm/K at tt, ss_cold and ff_hot (ladder bench, same run).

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
