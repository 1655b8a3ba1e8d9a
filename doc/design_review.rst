Plan review
===========

The plan was reviewed twice by reading, and its failing cases were worked through before design. The table keeps each case, its severity, the fix now in the design and the bench that covers it. doc/design-review.md gives each bench's state.

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Fix
     - Covered by
   * - R1: a Miller WE driver held to 30 Ohm at 1 kHz resonates with Cw near crossover at 5 uA, and at 0 or 50 nA its pass device carries nothing.
     - high
     - Standing sink of 5 uA at WE; loop taken as A gm_A (Zw + Z_we); Z_we below \|Zw\|/5 at each crossover.
     - loop, we_loop
   * - R2: MA's saturation voltage of 0.25 to 0.44 V at 5 uA puts it in triode at the voltammetry's low turn (CE 0.296 V).
     - high
     - MA and MB in moderate inversion, V_dsat at most 0.15 V at ss_cold (now 0.055 V, gm/ID 20).
     - copy, cv
   * - R3: kickback on the 0.6 MOhm tap side only, and a truncating search, leave 0.6 to 0.7 % of residual.
     - high
     - Equal input capacitors of 4 pF, a matched 0.6 MOhm network in series with the comparator's TREF input (equal capacitors alone left about 5 mV), a half-LSB branch off in trim mode, divider on in trim mode only.
     - cmp_trip, trim
   * - R4: an NMOS-sink reference buffer cannot pull VCM up at zero current; the shunt current holds it near 90 mV.
     - high
     - lvt PMOS pull-up 2 uA above the string current; the sink regulates the rest.
     - vcm_loop, dcsweep, iq
   * - R5: a standard nfet M4 puts the copy drain at 0.64 V at ss_cold and leaves M3a no headroom.
     - high
     - M3a and M3b lvt. M4 became a native nfet_03v3_nvt pair (M4, M4R) comparing MB's drain with CE, since the kit's V_A of 8 to 13 V made a single lvt M4 leave 2.2 to 2.9 % of copy error at CE 0.3 and 0.7 V.
     - copy
   * - R6: the code reset to mid-scale with no way to load it after a power cycle.
     - medium
     - code_in and load on empstat_trim; tmode falls at done; the host stores the code.
     - dcsweep (code 40); logic bench still to build
   * - R7: the noise lines reach 99 pA at 70 C.
     - medium
     - Budget set at 70 C; 300 um2 lvt input pair in the control amplifier, 1000 um2 NMOS inputs in the WE driver and TIA.
     - noise, with each block's share
   * - R8: trim-mode copy shift, truncation, divider ratio and buffer offset together exceed 2 %.
     - medium
     - Lines restated: residual 0.35, comparator 0.25, divider 0.2, buffer 0.25, trim-mode copy 0.3 (%).
     - trim
   * - R9: above 300 kOhm the charging current of 1 uA makes the cell current negative on the rising leg.
     - medium
     - Voltammetry at Rw 200 kOhm; scan-rate limit for the datasheet; the model clips at zero cell current.
     - cv; model and datasheet still to build
   * - R10: res_high_po was claimed to be noiseless in ngspice.
     - none
     - Claim not upheld: a 96 kOhm unit gives 40.3 nV/sqrt(Hz).
     - noise
   * - S1: transimpedance checked at 4 uA only; a TIA offset of 0.5 mV reads 50 nA at 110 kOhm.
     - high
     - Readings after trim at 50 nA, 1, 4 and 5 uA, the farthest from 100 kOhm printed; the TIA's systematic offset is budgeted at 0.05 mV (now -15 uV at tt), and the open-cell reading is printed.
     - trim
   * - S2: each corner is trimmed at its own temperature and supply, so drift after the production trim is never seen.
     - high
     - Code trimmed at 27 C and 1.8 V on each process and resistor corner, then read at 0 and 70 C and both supply limits; drift is a budget line of its own.
     - trim_drift (own row transimpedance_in_use)
   * - S3: with RE floating high, CE starts near 0 V and 200 pF of tester lead delay CE by 30 us, so the first bit is decided on no current.
     - high
     - A settling wait of 64 clock cycles (64 us at 1 MHz) after tmode rises, for up to 200 pF on CE; the trim bench starts with 200 pF and CE near 0 V.
     - trim
   * - S4: a bias stuck at zero current settles at once on leakage and passes the start-up row.
     - high
     - The final value comes from an operating point checked to be conducting (0.6 to 1.5 uA); a ramp that never reaches it fails.
     - startup
   * - F3: at ff_hot the control amplifier's output (MA's gate, 0.287 V at 50 nA) fell below its folded-cascode floor, the gain fell to 25 to 28 and the potential error reached 2.68 mV; its noise share was 55 to 59 pA against 35.
     - high
     - MA and MB at W/L 2 (gate 0.1 V higher), 40/40 sink stacks and a lower cascode bias, 4 uA tail with a 0.5 uA cascode branch and a 600 um2 pair. Gain at 50 nA, ff_hot: 230; potential error at most 0.77 mV; noise 77.1 and 75.8 pA (schematic, signoff sim of potential, margins and noise on 2026-12-24).
     - potential (every corner; ss_cold at Rw 10 MOhm only, F1), margins (`make margins`), noise at 27 and 70 C
   * - F5: block benches took VCM and the TIA input from ideal sources, and the WE driver its bias from ideal 1 uA sources.
     - medium
     - core.inc (copy, copy_mc, rgc_loop, offset_mc) and loop take VCM from the reference buffer with TREF 0.4 V through 10 kOhm; offset_mc loads the core with the TIA; we_loop biases both drivers from the bias cell. At ss_cold the core benches do not converge at several currents, nor loop at Rw 100 kOhm (F1, doc/failures.md).
     - copy, copy_mc, offset_mc, rgc_loop, loop, we_loop (schematic, signoff sim at tt, ss_cold and ff_hot on 2026-12-24)
   * - F8: copy and loop read @m device parameters, which extraction renumbers.
     - medium
     - loop takes gm_A as \|i(vcopy)/v(gate)\| at 0.01 Hz from its AC run; all saturation margins moved to the schematic-only bench margins (no row), run by `make margins`.
     - margins, loop
