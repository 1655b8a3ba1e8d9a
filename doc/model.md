# Real-number model

empstat_model (rtl/empstat_model.sv) is a SystemVerilog model of the whole macro in real numbers, for Icarus. It steps its equations at a fixed interval, 50 ns unless a bench asks for a coarser step, so a testbench of the trim controller sees CE, OUT and the comparator tap move in time. Every value comes from a parameter file that the model bench derives from block runs at the corner under test, and the model itself holds no number of the circuit.

We use it for two things: to show that the transistor macro does what its equations say (the model_agreement row), and to run records that are too long for ngspice, such as voltammetry over several cycles and the DC transfer at every code.

## Equations

The cell is Rw in parallel with Cw from WE to RE, and Rc in parallel with Cc from RE to CE. The control loop holds RE at VSET plus the potential error, and WE sits at VWEB plus the WE driver's error. Both errors are tables over the cell's resistive current, from a run of the core with its WE driver. The cell current is then

    I = (V_WE - V_RE) / Rw + I_far + Cw d(V_WE - V_RE)/dt

CE can only sink. While this demanded current is negative, the cell current is held at zero, the loop is open, and Cw discharges through Rw (and the faradaic current) until the target is reached again. RE then lags VSET, which the model shows on its re output.

The copy is I (1 + e(I)), with the copy error e(I) a table over current from the core's run with its real TIA load. The copy reaches the TIA through one time constant. The TIA's T-network gives

    R_T = (R1 + R3 + R1 R3 (G_F + sum of the switched branches + G_H)) (1 + a (T - T_ref))

where G_H is the half-LSB branch, switched by the half input, a is R_T's temperature coefficient at code 32 and T_ref is the temperature of the block runs. With the TIA's offset V_os and its summing-node error per volt of output k, the readout is

    V(OUT) - V(VCM) = (N V_os + R_T I_copy) / (1 - N k),   N = 1 + R3 G2

V_os follows the die temperature on straight lines through its readings at 0 C, T_ref and 70 C, so the zero-current output drifts as the TIA's offset does. VCM is the reference buffer's gain times TREF, plus its offset and its load regulation on the shunt current. In trim mode the comparator tap is OUT times the divider's ratio, through the tap's time constant, and in operation the tap follows OUT.

cmp_out is the decision taken at each rising edge of cmp_clk, and low while tmode is low. Each swap position has its own trip point at the tap, measured on the comparator with its inputs in place and swapped. With swap low cmp_out is high when the tap is above TREF plus the first, and with swap high it is high when the tap is below TREF plus the second. The comparator's own offset enters the two trip points with opposite signs, so the controller's mean cancels it, and whatever the two share is left.

In trim mode with no sensor, CE starts near 0 V and the tester charges it through the effective capacitance at CE until MA conducts as a diode at its VGS. The copy then settles to the tester's current times the trim-mode copy error, and the tap follows with its own time constant. The tester's 200 pF pin is part of the effective capacitance.

## Ports

| Port | Type | Description |
|---|---|---|
| vdd | input real | supply, bounds OUT, and holds RE with no sensor |
| vset, vweb, tref | input real | bench sources, each behind its 10 kOhm |
| we, re, ce | output real | electrode voltages |
| out, vcm | output real | readout pair |
| trim[5:0] | input | ladder code |
| half | input | half-LSB branch |
| tmode | input | trim mode |
| swap | input | comparator inputs exchanged |
| cmp_clk, cmp_out | input, output | comparator strobe and decision |
| temp_c | input real | die temperature (C) |
| rw, cw | input real | working-electrode cell, rw <= 0 for no sensor |
| i_far | input real | faradaic current in parallel with Rw |
| i_test | input real | tester current into CE through its pin |

The parameter file is named by the PARAMS parameter, or by the plusarg +params=FILE. A plusarg +step_s=S replaces the step. A missing or unknown key stops the simulation.

## Parameters

Every key is a plain `key value` line. A table has a point count and one key a point, with the index after the last underscore.

| Key | Unit | Block run |
|---|---|---|
| step_s | s | model bench setting |
| temp_ref_c | C | corner |
| cell_rc_ohm, cell_cc_f | Ohm, F | the macro benches' cell (benches/macro.inc) |
| r1_ohm, r3_ohm | Ohm | model_tnet, from the T node |
| g_fixed_s, g_branch_0 to g_branch_5, g_half_s | S | model_tnet, least-squares fit of all 64 codes in trim mode (half off) and in operation (half on) |
| rt_tc_per_k | 1/K | model_tnet, code 32 at the far end of 0 to 70 C |
| loop_points | | model_core |
| loop_current_N | A | model_core, 50 nA to 5 uA |
| copy_error_N | | model_core, copy against the forced current, less 1; in mismatch mode the whole macro at the seed |
| re_error_N, we_error_N | V | model_core, RE - VSET and WE - VWEB |
| copy_error_trim | | model_core, trim mode at 4 uA |
| tia_offset_v, tia_error_per_v | V, V/V | model_readout, summing node against VCM at 0, 2.5 and 5 uA |
| tia_offset_0c_v, tia_offset_70c_v | V | model_readout, summing node against VCM at zero current at 0 and 70 C |
| vcm_gain, vcm_offset_v, vcm_load_ohm | V/V, V, Ohm | model_readout, TREF at 0.4 and 0.38 V, shunt current up to 5 uA |
| tap_ratio, cmp_offset_v, cmp_offset_swap_v | V/V, V, V | model_cmp, through the T-network's own divider, trip point with the inputs in place and swapped |
| ce_start_v, ce_diode_v, ce_charge_f | V, V, F | model_trim and model_core's trim-mode op |
| tau_copy_s, tau_tap_s | s | model_trim |

model_trim is one 100 us transient of the core, the reference buffer, the TIA and the comparator in trim mode, with 4 uA from the tester through 100 Ohm and 200 pF. The copy's time constant and its start are fitted to its 50 % and 90 % times, and the tap's time constant to its 90 % time behind that exponential. At tt the charge takes 28 us, the copy's time constant is 4.5 us and the tap's 3.9 us (26 to 30 us, 4.2 to 4.8 us and 3.3 to 4.7 us over the three corners).

## Benches

The model bench (benches/model.sh) builds its decks from the corner's header and netlist, runs the five block decks and scripts/model_params.py, runs the model over the DC sweep of the dcsweep bench (code 32, Rw from 10 MOhm to 100 kOhm, VWEB 1.0 V and VSET 0.5 V behind 10 kOhm), and runs the transistor macro over the same points. It prints err_pct_fs, the worst difference of the readouts in % of 0.5 V. Any ngspice error, any op that converged only by the transient fallback, and any macro point outside the working state of benches/state.inc fail the bench. The model starts each DC point from the cell's DC solution, because a 1 uF double layer would otherwise take milliseconds to follow a small step of the target through the clipped loop.

model_cmp carries the macro's 40 fF wire-load estimate on the tap, reads the tap ratio at the operating point in trim mode, then finds the trip point in each swap position by bisection over +-8 mV at the tap, 13 decisions to about 2 uV. Each decision is a single strobe from the settled operating point, as in the search, which strobes once after 32 idle cycles. A comparator strobed every 1 us instead carries each decision's kickback residue into the next (doc/failures.md, Comparator trip points read from a clocked ramp).

The model_rt bench runs only model_tnet, leaves the other blocks ideal, and reads the model's R_T at all 64 codes in operation with 4 uA of faradaic current and Rw at 1 TOhm. It prints dnl_lsb, nonmonotonic and mid_kohm.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| model.err_pct_fs (model_agreement) | <= 1 %FS | 0.0091 | 0.0099 | 0.0178 |
| model_rt.dnl_lsb (model_rt_dnl) | <= 0.5 LSB | 0.0053 | 0.0041 | 0.0075 |
| model_rt.nonmonotonic (model_rt_monotonic) | 0 | 0 | 0 | 0 |
| model_rt.mid_kohm (model_rt_mid) | 85 to 115 kOhm | 100.20 | 111.25 | 88.48 |

These come from `signoff run signoff/empstat.toml` in the CI run of fdc21c9 (build/signoff/empstat/spec/values.csv), with every leaf cell as extracted by Magic.

The planted fault tests/faults/ladder_leg_length.patch enters the unit length of the RB5 and RB4 array in the drawn T-network (layout/tnet.tcl) as 25.072 um instead of 27.052 um. Both the ladder bench and the model's table then read a DNL of 1.09 to 1.10 LSB at tt, ss_cold and ff_hot, so ladder_dnl and model_rt_dnl fail at every corner (the faults check of the same CI run, which applies the patch to a copy and builds the layout). Unpatched, both rows are met.

### Mismatch mode

`benches/model.sh mismatch` is the command of the model_mismatch bench in records/mismatch.toml, which signoff runs once for each mismatch sample (`make mismatch_model`). It refuses a header without the kit's mismatch switched on. Each sample runs the five block decks with that sample's mismatch and writes its own parameter file. The block decks draw the seed's mismatch in their own device order, not the macro's, so the keys that mismatch moves most are measured again in the whole macro at that seed (benches/model_seed.sp) and replace those of the block decks (scripts/model_seed.py): the shunt conductances of the ladder from the trim-mode slope between 3 and 4 uA at each branch, the tap's ratio, the comparator's trip in both swap positions by bisection with single strobes, the copy error in operation, and the TIA's offset and VCM at zero current at the corner's temperature, 0 and 70 C. The copy error is read at code 32 without the half branch, with Rw open and a faradaic current at each current of the loop table, as the readout above the zero reading through the model's R_T at code 32. It therefore carries whatever separates the macro's operation from its trim mode at that seed, which the core's block deck, with draws of its own, does not. The transistor trim at the same seed draws the same devices. benches/model_mismatch_tb.sv then trims the model with empstat_trim at 1 MHz as at production test (4.00 uA from the tester, both searches), and reads the trimmed model in operation with Rw at 1 TOhm and the faradaic current at 0, 50 nA, 1 uA, 4 uA and 5 uA, and at zero current at 0 and 70 C. scripts/model_figures.py turns those lines into the sample's figures: code_a, code_b, code_n, flag, the trip points cmp_trip_mv and cmp_trip_swap_mv and their mean cmp_trip_mean_mv, rt_50n_kohm to rt_5u_kohm, zero_mv, zero_drift_0c_mv, zero_drift_70c_mv and rt_50n_sub_kohm (the 50 nA reading less the zero reading). The codes are taken at the controller's pins, from the trial code and the decision of each search's last strobe. Given a stored code (`benches/model.sh mismatch N`), the testbench then loads N through code_in and load, as the host does, and reads once more at 4 uA (code_loaded, rt_4u_loaded_kohm). The record is in doc/mismatch.md.

## Records

The records below were made on 2026-12-24 at 15:13 UTC by `make model_cv` and `make model_linearity` at commit a6ca99f, which run the model bench once at tt for its parameters and then the model alone (scripts/model_records.py, which also draws the two plots). Every figure in this section comes from the model, not from the transistors.

### Voltammetry

Three cycles of a triangle of +-0.2 V around VSET 0.5 V, WE at 1.0 V, Cw 1 uF, read over the last cycle. The demanded current is (VWEB - VSET)/Rw less Cw dVSET/dt. Where it falls below zero the loop opens and RE lags VSET, so the readout sits at zero until the cell has discharged to its target.

| Scan rate (V/s) | Rw | Demanded current (uA) | Clipped share of the cycle | Worst RE - VSET (mV) | Readout (mV) |
|---|---|---|---|---|---|
| 0.01 | 100 kOhm | 3.00 to 7.00 | 0.0 % | 0.7 | 298.5 to 700.1 |
| 0.01 | 300 kOhm | 1.00 to 2.34 | 0.0 % | 0.4 | 98.9 to 234.1 |
| 0.01 | 1 MOhm | 0.29 to 0.71 | 0.0 % | 0.1 | 29.0 to 71.0 |
| 0.01 | 10 MOhm | 0.02 to 0.08 | 0.0 % | 0.4 | 2.0 to 8.0 |
| 0.1 | 100 kOhm | 2.92 to 7.08 | 0.0 % | 0.7 | 289.5 to 709.1 |
| 0.1 | 300 kOhm | 0.91 to 2.43 | 0.0 % | 0.4 | 89.9 to 243.1 |
| 0.1 | 1 MOhm | 0.20 to 0.80 | 0.0 % | 0.1 | 20.0 to 80.0 |
| 0.1 | 10 MOhm | -0.07 to 0.17 | 49.8 % | 169.4 | -0.0 to 17.0 |
| 1 | 100 kOhm | 2.02 to 7.98 | 0.0 % | 0.7 | 199.6 to 799.1 |
| 1 | 300 kOhm | 0.01 to 3.33 | 0.0 % | 0.4 | 0.0 to 333.1 |
| 1 | 1 MOhm | -0.70 to 1.70 | 49.8 % | 169.1 | -0.0 to 169.9 |
| 1 | 10 MOhm | -0.97 to 1.07 | 49.8 % | 372.8 | -0.0 to 107.0 |

![Voltammetry of the model](plots/model_cv.png)

With Rw at 100 kOhm the swing drives the cell from 3 to 7 uA, beyond the 5 uA range, and the model follows it because it limits OUT only at the supply. At 1 V/s the current stays at or above zero up to Rw of 300 kOhm, where it only touches zero at the top of the sweep. At 1 MOhm and above, half of every cycle is clipped, and at 10 MOhm even 0.1 V/s is too fast.

### Linearity

The DC transfer at every code, at 11 currents from 50 nA to 5 uA, each the nominal (VWEB - VSET)/Rw. The gain is the least-squares slope against that nominal current, so it includes the potential error. The non-linearity is the worst residual after that fit, in % of the gain times 5 uA.

| Code | Gain (kOhm) | Offset (uV) | Non-linearity (%FS) |
|---|---|---|---|
| 0 | 80.036 | 56.7 | 0.0149 |
| 16 | 89.939 | 61.4 | 0.0149 |
| 32 | 99.839 | 66.0 | 0.0149 |
| 48 | 109.731 | 70.6 | 0.0149 |
| 63 | 118.999 | 75.0 | 0.0149 |

Worst non-linearity over all 64 codes: 0.0149 %FS at code 3. The gain steps from 617.5 to 620.6 Ohm a code.

![Gain over the code and residual over current](plots/model_linearity.png)

The residual has the same shape at every code, because it comes from the copy error and the potential error, which do not depend on the code.

## Limits of the model

- The control loop is instantaneous while it can sink. Its phase margin and settling belong to the loop bench.
- The copy's time constant, taken in trim mode, is applied in operation too.
- With no sensor and tmode low, the model holds CE at its start value and the copy at zero. The transistors' copy is then large, since MA's gate is driven high, but no reading is taken in that state.
- The summing-node error of the TIA is one slope from 0 to 5 uA, and the T-network's resistors are read with OUT 0.4 V above VCM.
- Noise is not modelled, and mismatch enters only through a parameter file for each sample.
- Each block deck draws its mismatch from the sample's seed in the order of its own netlist. The blocks of one model sample are therefore a valid sample each, but they are not the devices that the transistor macro draws at the same seed. Only the keys that the whole-macro run replaces (Mismatch mode, above) follow the transistor macro at that seed.
- The zero-current output is the TIA's offset times its noise gain. Leakage into the summing node and the copy of a cell current near zero are not in it.
