Design review
=============

Each case found by the reviews of the plan and of the landed work has a row here: the failing case, its severity, the fix now in the design, the bench or run that covers it, and its state in the signoff runs of the CI of 2026-12-25 (commit c530e8f), or in the run that the row names (schematic, with mirror and ota extracted from their layout). The README gives each row's figures.

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1: a Miller WE driver held to 30 Ohm at 1 kHz resonates with Cw near crossover at 5 uA, and at 0 or 50 nA its pass device carries nothing.
     - high
     - Standing sink of 5 uA at WE; loop taken as A gm_A (Zw + Z_we); Z_we below \|Zw\|/5 at each crossover.
     - loop, we_loop
     - met: control_pm, wedrv_pm and wedrv_zout at every corner
   * - R2: MA's saturation voltage of 0.25 to 0.44 V at 5 uA puts it in triode at the voltammetry's low turn (CE 0.296 V).
     - high
     - MA and MB in moderate inversion, V_dsat at most 0.15 V at ss_cold (now 0.055 V, gm/ID 20).
     - copy, cv
     - met: copy at CE 0.3, 0.5 and 0.7 V, readout_cv at every corner; margins in make margins
   * - R3: kickback on the 0.6 MOhm tap side only, and a truncating search, leave 0.6 to 0.7 % of residual.
     - high
     - Equal input capacitors of 4 pF, a matched 0.6 MOhm network in series with the comparator's TREF input (equal capacitors alone left about 5 mV), a half-LSB branch off in trim mode, divider on in trim mode only.
     - cmp_trip, trim
     - met: cmp_trip_point and transimpedance at every corner
   * - R4: an NMOS-sink reference buffer cannot pull VCM up at zero current; the shunt current holds it near 90 mV.
     - high
     - lvt PMOS pull-up 2 uA above the string current; the sink regulates the rest.
     - vcm_loop, dcsweep, iq
     - met: vcm_pm, readout_tt, quiescent
   * - R5: a standard nfet M4 puts the copy drain at 0.64 V at ss_cold and leaves M3a no headroom.
     - high
     - M3a and M3b lvt. M4 became a native nfet_03v3_nvt pair (M4, M4R) comparing MB's drain with CE, since the kit's V_A of 8 to 13 V made a single lvt M4 leave 2.2 to 2.9 % of copy error at CE 0.3 and 0.7 V.
     - copy
     - met: copy_error at every corner, extracted core
   * - R6: the code reset to mid-scale with no way to load it after a power cycle.
     - medium
     - code_in and load on empstat_trim; tmode falls at done; the host stores the code.
     - dcsweep (code 40); logic bench still to build
     - dcsweep loads code 40; the logic bench case is still to build
   * - R7: the noise lines reach 99 pA at 70 C.
     - medium
     - Budget set at 70 C; 600 um2 lvt input pair in the control amplifier (F3), 1000 um2 NMOS inputs in the WE driver and 960 um2 lvt inputs in the TIA (F1).
     - noise, with each block's share
     - met: noise at 27 and 70 C
   * - R8: trim-mode copy shift, truncation, divider ratio and buffer offset together exceed 2 %.
     - medium
     - Lines restated: residual 0.35, comparator 0.25, divider 0.2, buffer 0.25, trim-mode copy 0.3 (%).
     - trim
     - met: transimpedance at every corner
   * - R9: above 300 kOhm the charging current of 1 uA makes the cell current negative on the rising leg.
     - medium
     - Voltammetry at Rw 200 kOhm; scan-rate limit for the datasheet; the model clips at zero cell current.
     - cv; model and datasheet still to build
     - cv met at every corner; the model clip and the datasheet limit are still to build
   * - R10: res_high_po was claimed to be noiseless in ngspice.
     - none
     - Claim not upheld: a 96 kOhm unit gives 40.3 nV/sqrt(Hz).
     - noise
     - closed
   * - S1: transimpedance checked at 4 uA only; a TIA offset of 0.5 mV reads 50 nA at 110 kOhm.
     - high
     - Readings after trim at 50 nA, 1, 4 and 5 uA, the farthest from 100 kOhm printed; the TIA's systematic offset is budgeted at 0.05 mV (now -15 uV at tt), and the open-cell reading is printed.
     - trim
     - met: transimpedance reads 50 nA to 5 uA
   * - S2: each corner is trimmed at its own temperature and supply, so drift after the production trim is never seen.
     - high
     - Code trimmed at 27 C and 1.8 V on each process and resistor corner, then read at 0 and 70 C and both supply limits; drift is a budget line of its own.
     - trim_drift (own row transimpedance_in_use)
     - met: transimpedance_in_use, with the temperature-banded code (F2)
   * - S3: with RE floating high, CE starts near 0 V and 200 pF of tester lead delay CE by 30 us, so the first bit is decided on no current.
     - high
     - A settling wait of 64 clock cycles (64 us at 1 MHz) after tmode rises, for up to 200 pF on CE; the trim bench starts with 200 pF and CE near 0 V.
     - trim
     - met: trim finds its code at every corner
   * - S4: a bias stuck at zero current settles at once on leakage and passes the start-up row.
     - high
     - The final value comes from an operating point checked to be conducting (0.6 to 1.5 uA); a ramp that never reaches it fails.
     - startup
     - met: bias_startup
   * - F1: at 0 C and 1.62 V the op failed on every process above about 1 uA or at higher codes, and the transient fallback ended in a snapshot with hundreds of uA still in the cell, printed as figures.
     - high
     - No second equilibrium: a transient from the fallback's end returned to the working state in 5 ms. Cause: the TIA's standard-VT input pair left its tail 0.18 V at ss, 0 C. The pair is now nfet_01v8_lvt 120/8 um. The reference buffer's sink was widened (16/8 um) for ff at 70 C, 1.62 V. Macro benches start from nodesets on the bench's own targets, Newton gets 500 iterations, and every macro bench checks VCM, the summing node and RE.
     - potential, dcsweep, cv, trim, trim_drift at every corner; own rows potential_cold and readout_cold (0 C, 1.62 V, codes 16, 32, 53, 63)
     - met at the three corners; potential_cold and readout_cold open at a few tt and ff points at codes 52 and 63, where the op still fails (signoff/pending)
   * - F2: every leg of R_T is res_high_po (+520 ppm/K), so one trim at 27 C reads 98.0 kOhm at 0 C and 102.6 kOhm at 70 C.
     - high
     - Temperature-indexed code: the host loads the stored code plus an offset by 12 K band through code_in and load (scripts/trim_temperature.py). The untrimmed coefficient is printed by the ladder bench.
     - trim_drift (row transimpedance_in_use), ladder (tnet_tc_ppm_k), tests/test_trim_temperature.py
     - met at every corner
   * - F3: at ff_hot the control amplifier's output (MA's gate, 0.287 V at 50 nA) fell below its folded-cascode floor, the gain fell to 25 to 28 and the potential error reached 2.68 mV; its noise share was 55 to 59 pA against 35.
     - high
     - MA and MB at W/L 2 (gate 0.1 V higher), 40/40 sink stacks and a lower cascode bias, 4 uA tail with a 0.5 uA cascode branch and a 600 um2 pair.
     - potential (every corner), margins (make margins), noise at 27 and 70 C
     - met: potential error at most 0.89 mV, noise under 80 pA
   * - F4: the start-up bench loaded the bias with five small diodes instead of the blocks' gates.
     - medium
     - The bench powers up the whole macro at zero sensor current and reads the bias cell's own output currents.
     - startup (row bias_startup)
     - met at every corner
   * - F5: block benches took VCM and the TIA input from ideal sources, and the WE driver its bias from ideal 1 uA sources.
     - medium
     - core.inc (copy, copy_mc, offset_mc, rgc_loop) and loop take VCM from the reference buffer with TREF 0.4 V through 10 kOhm; offset_mc loads the core with the TIA; we_loop biases both drivers from the bias cell.
     - copy, copy_mc, offset_mc, rgc_loop, loop, we_loop (schematic, signoff sim at tt, ss_cold and ff_hot on 2026-12-24)
     - met: copy_error, rgc_pm, control_pm and wedrv_pm at every corner
   * - F6: only one crossing had been run.
     - medium
     - Each block's shortest bench runs at the crossings of process, supply, temperature and passives (make crossings).
     - doc/crossings.md
     - every block row met at every crossing; potential_cold still falls back at one crossing point, ff with passives high at code 63 (doc/crossings.md, signoff/pending)
   * - F7: two review tables said overlapping things.
     - low
     - One table, this one, with a state column.
     - this file
     - closed
   * - F8: copy and loop read @m device parameters, which extraction renumbers.
     - medium
     - loop takes gm_A from its AC result; all saturation margins are in the schematic-only bench margins (make margins); the drawn mirror labels x, mid, cg, tail, ga and track in its top cell.
     - margins, loop, copy and rgc_loop on the extracted core
     - met: copy and loop run on the extracted core
   * - F9: the planted faults proposed (tracking tail's gate on VSS, a slip in the ladder's two low bits) moved no row.
     - medium
     - Faults that clear today's margins: one MB drain strip without its via (layout), MB entered with seven fingers (schematic). The ladder row reads all 64 codes, and the model has its own row on its R_T(code) table, so a ladder slip (RB5 entered 18 um short) is planted twice, once against each row. A logic fault drops the LSB trial of the search.
     - core.toml faults (lvs); empstat.toml faults ladder_leg_length (ladder_dnl), ladder_leg_length_model (model_rt_dnl) and sar_drops_lsb (logic_bench)
     - caught in the CI run of a6ca99f
   * - F10: the trim waits are counted in clock cycles. CE charges through the tester's 200 pF and settles in about 44 us, which the 64-cycle wait covers only below about 1.4 MHz. At 10 MHz every bit would be kept, and a DC-only model would not show it.
     - high
     - The clock range is stated as 100 kHz to 1 MHz, with the waits (64 and 32 cycles) sized for 1 MHz. The model carries the trim-mode settling from a block transient (CE charge, copy and tap time constants). The logic bench runs at 100 kHz and 1 MHz and must see the search miss at 10 MHz. The flow's constraints and the datasheet use 1 MHz.
     - logic (row logic_bench), trim at 1 MHz on transistors, flow at 1 MHz
     - met in the CI run of a6ca99f
   * - G1: an on-chip offset step stops where the two dividers it compares meet, so their mismatch (0.05 % sigma each) leaves 0.57 mV at OUT, eight times its budget.
     - high
     - No offset step. The TIA's pair and load mirror are sized for a zero-current output of at most 0.5 mV sigma, and the tester reads that output with the code applied; the host subtracts it.
     - blocks_mc (make mismatch_blocks), trim_share (make mismatch_shares), model_mismatch (make mismatch_model), trim's open-cell reading zero_mv
     - met in the model record of d81ee67: zero-current output 0.38 mV sigma, drift to 0 and 70 C at most 0.025 mV, R_T at 50 nA less the zero reading 0.40 % sigma; TIA zero-current output 0.42 mV sigma in the block record of 14f2696
   * - G2: swap switches in front of the input networks leave about 5.7 mV of kick on the tap side and 2 % of R_T in the mean of two codes, without mismatch.
     - high
     - The swap switches sit between the two capacitor nodes and the gates, so each source keeps its network and MIM. The switches are 10/0.15 um: at 1/0.5 um their own mismatch, which does not swap with the pair, left 1.8 mV sigma in the mean of both positions (doc/failures.md).
     - cmp_trip (both positions, every corner), cmp_offset_mc (both positions and their mean, 30 seeds), trim with the controller in d_cosim
     - met: cmp_trip_point in both positions 0.048, 0.023 and 0.108 mV at tt, ss_cold and ff_hot; mean of both positions 0.031 mV sigma in the model record of d81ee67; transimpedance and transimpedance_seed met in the CI run of c530e8f
   * - G3: an offset step of 0.16 mV at OUT, with two truncating searches, leaves -0.11 mV and 97.8 kOhm at 50 nA, and each decision carries 0.11 to 0.14 mV of kT/C noise at OUT.
     - high
     - Dropped with G1. The mean of the two gain searches is applied exactly through the half-LSB branch as a seventh bit.
     - trim (its 50 nA reading) at every corner
     - met: the 50 nA reading after both searches is 99.83, 99.64 and 101.0 kOhm at tt, ss_cold and ff_hot
   * - G4: a +-5 mV offset range is 2.1 sigma of what one swapped search must reach, so 6 to 7 % of parts saturate in one position.
     - medium
     - Dropped with G1. A gain search that ends at code 0 or 63 in either position raises flag.
     - logic (30 mV in one position: flag set, mean applied)
     - met: logic_bench (56 cases, flag and N as stated) in the CI run of c530e8f
   * - G5: four searches in series make about 25 minutes a corner for the trim bench.
     - high
     - One search a swap position, as two parallel ngspice runs; the second run clocks through the first search at 100 MHz and keeps only its own.
     - trim, trim_drift, trim_seed; CI time
     - met: each trim bench takes about 5 minutes a corner; the whole CI of c530e8f took 18 minutes on 8 cores
   * - G6: minor findings: area budget, rounding of the mean, model against transistors at code boundaries, offset correction over temperature.
     - low
     - Half-LSB bit instead of rounding; model and transistors compared at equal codes; the zero-current output's drift to 0 and 70 C is measured and stated. Area is taken up when every cell is drawn.
     - model_mismatch (codes and drift), trim_mismatch at three seeds
     - rounding and drift met in the model record of d81ee67; model against transistors closed on continuous figures (K5); area open until every cell is drawn
   * - L1: on a stock Debian python3 `pip install` refuses with externally-managed-environment, so `.ci/run` fails.
     - high
     - The Makefile installs numpy, pytest and matplotlib into build/venv and puts its bin first on PATH; `.ci/run` installs python3-venv.
     - `.ci/run` on a clean clone with only the system folders on PATH
     - met: `.ci/run` on a clean clone of c530e8f with an empty HOME and PATH /usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin, both configurations SIGNOFF PASS
   * - L2: one crossing (ff, passives high, 0 C, 1.62 V, code 63, Rw 100 kOhm) converged only through the transient fallback into a false state.
     - medium
     - A supply ramp with gear reaches the working state there, so the false state was the solver's; Newton now reaches it from the bench's nodesets.
     - powerup and potential at that crossing (doc/crossings.md)
     - met: 0.762 mV, all 120 potential_cold values at the crossings 0.0865 to 0.871 mV, no fallback (crossings run at 9bdb0a1)
   * - L3: `make main` rewrote the committed plots.
     - low
     - `make main` plots into build/plots; only `make datasheet_plots` writes doc/plots.
     - Makefile
     - closed
   * - L4: no bench disturbed the macro, and the long transients ran with trapezoidal integration.
     - high
     - supply_step and setpoint_step at every corner with gear. cv, startup and iq give the same figures with gear as with trapezoidal (0.3858 against 0.3853 %FS, 10.737 us, 37.3734 uA at tt); powerup, the trim searches and the step benches run with gear.
     - supply_step (supply_step_return, supply_step_we, supply_step_we_fast), setpoint_step (setpoint_overshoot, setpoint_swing, setpoint_settled)
     - met at every corner in the CI run of c530e8f: supply step back within 1 % in at most 1.10 ms, WE flat within 2.1e-8 mV; setpoint overshoot at most 5.9 %, swing at most 0.013 %, every step settled
   * - W1: in the macro's working state the WE driver rang at 3.4 to 5.5 MHz with 0.29 to 0.46 V peak-to-peak; we_loop reads its loop gain through the closed loop and the macro transients stepped over it. What the tool notes took for a swing invented by trapezoidal integration was this ringing, which gear's large steps damped away.
     - high
     - 1 kOhm and 20 pF from WE to VSS damp the driver's compensation loop; quiet from 80 fF to 200 pF of load.
     - we_loop (wedrv_ring, a 0.1 mV kick at 2 ns steps), supply_step (supply_step_we_fast, the first edge at 2 ns steps)
     - met: wedrv_ring 0 and supply_step_we_fast at most 9.1e-5 mV at every corner in the CI run of c530e8f
   * - K1: on a fresh clone `make main` stopped, because every bench of the macro reads the drawn core's layout and the target built only the netlists.
     - high
     - `make main` builds the layout first, and `.ci/run` runs `make main` before `make test`.
     - `.ci/run` on a clean clone
     - met: `make main` on a fresh clone of 5a49f61 with an empty HOME and the system PATH ended with readout_tt 0.018 %FS and readout_cv 0.375 %FS in 81 s, and `.ci/run` on a clean clone of 71ecc32 ran it before `make test` (readout_cv 0.382 %FS)
   * - K2: leads, shields, protection devices and a board filter put 2 pF to 100 nF from WE to VSS, and the driver rang with 1 to 30 nF there (0.245, 0.083 and 4.8 mV after a 0.1 mV kick at tt, ss_cold and ff_hot). The kick row read WE from 14 to 19 us after the kick, a fraction of a period at large capacitance.
     - high
     - CC of 51 pF with RZ of 1.7 kOhm gives the driver's output impedance a real part from about 20 kHz to 2 MHz, and CS grows to 29 pF. Each capacitance is read over its own period, taken from the driver's inductance as measured in the same run.
     - we_kick (wedrv_kick_load, 2 pF to 100 nF at 0, 50 nA and 5 uA), we_loop (wedrv_pm, wedrv_zout)
     - met on the schematic at every corner (6.3e-4, 5.6e-4 and 4.0e-4 mV at tt, ss_cold and ff_hot in the CI run of 71ecc32) and at the ten crossings (at most 1.5e-3 mV, doc/crossings.md)
   * - K3: only the WE driver had a kick at fine time steps; a phase margin read from the closed loop cannot show an unstable inner loop, and gear at microsecond steps hides one.
     - medium
     - The control loop (Rw 100 kOhm and 10 MOhm), the regulated cascode (50 nA and 5 uA), the reference buffer and the TIA (codes 0 and 63, trim mode) are each kicked once at steps of about a thousandth of their crossover period, and ringing is judged on what is left after a fifth-order fit over the window. None rings, so no row was added. The kick found the core bench's own CE oscillating near 840 kHz, because the forced sensor current left CE without the cell; the core bench now keeps Cw.
     - kick_loop, kick_rgc, kick_vcm, kick_tia (`make kicks`, records/kicks.toml, outside CI)
     - run once at tt, ss_cold and ff_hot (doc/failures.md, Macro): largest residual with more than 7 crossings 0.0041 uV; rgc_pm 77.9 degrees at tt with the core bench's Cw
   * - K4: `make test` ran the configurations one after another and stopped at the first failure, so each added cell's configuration would add its whole time to CI.
     - medium
     - `make test` runs every configuration in signoff/ at once under `make -k -O`, each to its end, and prints each one's wall time.
     - `.ci/run` on a clean clone
     - met: `.ci/run` on a clean clone of 71ecc32 took 15.5 minutes on 8 cores, with empstat (871 s) and core (19 s) side by side, both SIGNOFF PASS
   * - K5: equal codes of model and transistors at every seed cannot be reached, because a model within 0.1 % of R_T still moves a truncating search by one code at about one search in six.
     - medium
     - Model and transistors are compared at seeds 1, 2, 3 and 8 on each swap position's trip at the tap (within 0.13 mV), measured on the transistor macro with strobes timed as in the search, and on R_T at 4 uA at the transistors' own stored code (within 0.1 %). The model's copy error in operation is measured in the whole macro at the seed. The strobed trip showed 0.49 mV common to both positions, from the tap's wiring, which the trip-point bench could not see; the comparator's TREF side now carries a matching 40 fF and the trip-point bench strobes once a decision.
     - agreement_1 to agreement_8 (records/mismatch.toml, outside CI), cmp_trip (cmp_trip_point)
     - met at all four seeds on the netlists of 4f61bbf (records/mismatch.toml, `signoff sim --out build/records/agreement`): trips within 0.047 mV, R_T at the transistors' codes within 0.001 %; cmp_trip_point 0.0049, 0.038 and 0.118 mV at tt, ss_cold and ff_hot in the CI run of 71ecc32
   * - T1: ss with low resistors trimmed beyond code 63 (96.3 kOhm in use); ss poly lowers 0.35 um res_high_po 3.2 %.
     - high
     - R1, R3 at 0.69 um; LSB 0.74 %; switches doubled.
     - trim_drift at the crossings
     - met: codes 14 to 57 (c2b74f0, fdc21c9)
   * - D1: docs overstated the WE driver to 100 nF, TIA and buffer margins and voltammetry error; no OUT, VCM load.
     - medium
     - cv reads every time point; wording and loads mended.
     - cv
     - met: 0.59 to 0.82 %FS (149c46f)
