# empstat datasheet

empstat is a three-electrode potentiostat front end for amperometric glucose and lactate sensors in wearable patches. It is a SKY130 hard macro. It holds the reference electrode (RE) 0.5 V below the working electrode (WE), sinks the sensor current of 50 nA to 5 uA at the counter electrode (CE), and returns it as V(OUT) - V(VCM) = R_T x I with R_T trimmed to 100 kOhm. A 6-bit ladder in the TIA's T-network and a half-LSB branch set R_T, and a successive-approximation controller (empstat_trim) finds their 7-bit code once at production test, with two searches that cancel the comparator's offset.

The signal path is a split-length regulated-cascode current mirror. A folded-cascode control amplifier drives the gate of the mirror's input device MA at CE, so the cell current flows through MA and is copied by MB into a two-stage Miller TIA. The TIA's feedback is a res_high_po T-network whose shunt leg is the trim ladder. A reference buffer sets VCM at twice TREF, a beta multiplier biases every block, and a StrongARM comparator compares the OUT/3 tap with TREF during the trim.

```
 VWEB -> [wedrv] ----------------> WE ---+
                                          | sensor: Rw || Cw
 VSET -> [ota: control amplifier] <- RE -+
               | gate                     | Rc || Cc
               v                          |
           [mirror]  CE <-----------------+
               | copy (sinks I)
               v
 TREF -> [vcm] -> VCM -> [tia_amp + tnet] -> OUT      trim5..trim0, half from empstat_trim
                               | OUT/3 (trim mode)
                         [cmp] <- TREF    -> cmp_out -> empstat_trim (swap from empstat_trim)
 [bias]: beta multiplier with start-up
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| WE | analog output | working electrode, held at VWEB |
| RE | analog input | reference electrode, held at VSET |
| CE | analog input | counter electrode, sinks the cell current |
| VSET | input | RE setpoint, from a source behind 10 kOhm |
| VWEB | input | WE bias (1.0 V), from a source behind 10 kOhm |
| TREF | input | 0.4 V trim reference, from a source behind 10 kOhm |
| OUT, VCM | output | readout, V(OUT) - V(VCM) = R_T x I, VCM = 2 x TREF; each drives a high-impedance input only |
| trim5 .. trim0 | input | ladder code, 100000 (mid-scale) when untrimmed |
| half | input | half-LSB branch of the ladder, high when untrimmed |
| tmode | input | production-test mode: MA as a diode, divider and comparator on |
| swap | input | comparator inputs exchanged behind their input networks |
| cmp_clk | input | comparator strobe |
| cmp_out | output | comparator decision, high when OUT/3 is above TREF with swap low, and below it with swap high |

The controller empstat_trim (rtl/empstat_trim.sv) is placed beside the macro in the digital domain.

| Pin | Direction | Description |
|---|---|---|
| clk | input | 100 kHz to 1 MHz |
| rst_n | input | asynchronous reset, released in step with clk; sets N to 65 (trim 100000, half high) |
| start | input | one clock high starts the trim |
| cmp | input | from cmp_out |
| code_in[6:0], load | input | stored code N, applied as trim = N[6:1] and half = N[0] while load is high |
| trim[5:0], half, swap, tmode, cmp_clk | output | to the macro |
| done | output | high once both searches have ended, until the next start or load |
| flag | output | high at done when either search ended at code 0 or 63, until the next start or load |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | 0 | 27 | 70 | C |
| Sensor current, sunk at CE | 0.05 | | 5 | uA |
| Rw, with a 1 uF double layer | 0.1 | | 10 | MOhm |
| Rc, with 1 nF | | 1 | | kOhm |
| Capacitance from WE to VSS (leads, shields, protection, board filter) | 0.002 | | 100 | nF |
| VWEB - VSET | | 0.5 | | V |
| TREF | | 0.4 | | V |
| Controller clock | 0.1 | | 1 | MHz |
| Capacitance added on OUT | | 0 | | pF |
| Capacitance on VCM, wiring | | 0.5 | | pF |

OUT and VCM are to drive high-impedance inputs, such as an ADC's buffer, and nothing else. The TIA's loop is judged with no capacitance added on OUT, and the reference buffer's with 0.5 pF of wiring on VCM. Neither loop has been judged with more.

## Electrical characteristics

The figures come from `signoff run signoff/empstat.toml` in one run of `.ci/run` on a clean clone of commit fdc21c9 on 2026-12-26, at the corners tt (27 C, 1.8 V, typical resistors and capacitors), ss_cold (0 C, 1.62 V, high resistors and capacitors) and ff_hot (70 C, 1.98 V, low resistors and capacitors). Every leaf cell is simulated from its layout as extracted by Magic (capacitance only), with the wire-load estimates between the cells. Min and max are taken over every value at the three corners, and typ is the worst value at tt. None of these figures includes mismatch, which has its own section.

| Parameter | Conditions | Min | Typ | Max | Unit | Bench |
|---|---|---|---|---|---|---|
| Transimpedance after trim | code found by empstat_trim in d_cosim, reading from 50 nA to 5 uA farthest from 100 kOhm | 99.51 | 99.87 | 100.45 | kOhm | trim |
| Transimpedance in use | trimmed at 27 C and 1.8 V, read at 27 C and 1.8 V, 0 and 70 C, 1.62 and 1.98 V, 50 nA to 5 uA with the temperature code loaded, reading farthest from 100 kOhm | 99.55 | 100.30 | 101.09 | kOhm | trim_drift |
| Untrimmed transimpedance | code 32, operation | 88.48 | 100.20 | 111.25 | kOhm | ladder |
| Trim step | mean over 64 codes, operation | 0.65 | 0.74 | 0.83 | kOhm | ladder |
| Ladder DNL | 64 codes, trim mode and operation | 0.0042 | 0.0052 | 0.0074 | LSB | ladder |
| DC error at code 32 | 50 nA to 5 uA, against 100 kOhm x I, share of 0.5 V | | 0.051 | | %FS | dcsweep (tt only) |
| Error after a gain fit | 0 C, 1.62 V, 50 nA to 5 uA, codes 19, 32, 50 and 63 | 0.0038 | 0.0101 | 0.0108 | %FS | dcsweep |
| Voltammetry error | +-0.2 V at 1 V/s, Rw 200 kOhm, mid-scale code, after a gain fit, at every time point | 0.59 | 0.68 | 0.82 | %FS | cv |
| Potential error, RE against VSET | Rw 100 kOhm to 10 MOhm | 0.052 | 0.69 | 0.87 | mV | potential |
| Potential error at 0 C, 1.62 V | codes 19, 32, 50 and 63, Rw 100 kOhm to 10 MOhm | 0.078 | 0.81 | 0.87 | mV | potential_cold |
| Mirror copy error | 50 nA to 5 uA | 0.027 | 0.155 | 0.285 | % | copy |
| Input current noise | 1 to 10 Hz, 1 uA, Rw 500 kOhm, 1 uF, at 27 C | | 72.5 | | pA rms | noise (tt only) |
| Supply current | zero sensor current | | 37.4 | | uA | iq (tt only) |
| Bias start-up | to 1 % of final, from the start of a 10 us supply ramp | 10.5 | 11.0 | 12.7 | us | startup |
| Control-loop phase margin | Rw 100 kOhm and 10 MOhm | 73.1 | 74.3 | 89.9 | deg | loop |
| WE driver output impedance | 2.5 kHz, 5 uA | 2.75 | 2.75 | 3.58 | Ohm | we_loop |
| WE swing after a 0.1 mV step on VWEB | 2 pF to 100 nF from WE to VSS, 0 to 5 uA, read from five periods after the step for five periods | 7.1e-4 | 1.05e-3 | 1.05e-3 | mV | we_kick |
| Comparator trip point | magnitude, single strobes, both swap positions, through the OUT/3 tap with its wiring | 0.024 | 0.099 | 0.265 | mV | cmp_trip |
| Model against transistors | DC sweep, code 32 | 0.0091 | 0.0091 | 0.0178 | %FS | model (model and transistors) |

Codes 19, 32 and 50 are those that the trim finds at ss_cold, tt and ff_hot, and 63 is the top of the ladder; the cold rows run all four at every corner. The DC sweep's error against 100 kOhm x I is judged at tt only, where the untrimmed code sits at 100 kOhm. The voltammetry error peaks 37 to 53 us after the triangle's last turn, where the cell current falls from 4.5 to 2.5 uA with a time constant of about 70 us (cv records of `signoff sim signoff/empstat.toml cv` at 149c46f, the same bench and cells). The non-linearity over every code, 0.0149 %FS after a gain fit, is a model figure from before the ladder was widened (doc/model.md, Linearity, at a6ca99f), and was not run again.

The noise is 71.0 pA at 70 C.

The WE driver is stable with anything from 2 pF to 100 nF between WE and VSS, but with the larger capacitances its step response rings for several cycles. Its swing row is read from five periods after the step, so it shows that no swing is sustained, not that there is no ringing. Its phase margin of at least 111 degrees, and the regulated cascode's of at least 77 degrees, hold at tt, ss_cold and ff_hot with the 2 pF pads alone on WE (README, Results).

No phase margin is given for the TIA and the reference buffer. The TIA has two feedback paths: the T-network into the summing node, and the shunt leg into VCM, which is the amplifier's other input and closes a positive path. The tia_loop bench breaks the loop at the inverting input only and leaves the path through VCM closed, and the vcm_loop bench reads the reference buffer's loop gain from its closed loop, which holds for a single loop, while the TIA, at code 63 only, closes a second one through VCM. Neither breaks its loop where all its feedback paths pass, at codes 0 and 63.

In the kick benches, which add no capacitance on WE, no loop of the macro keeps swinging after a kick at fine time steps (doc/failures.md, Macro).

## Trim at production test

The trim is done once, at 27 C and 1.8 V, with no sensor attached. The controller runs two successive-approximation searches of six decisions each, the second with the comparator's inputs swapped, and stores the mean of the two codes as a 7-bit code N in half-LSB units. N drives the ladder as trim[5:0] = N[6:1] and half = N[0]. The swap cancels the comparator's own offset (its input pair and latch), because that offset moves the two searches in opposite directions. Each search truncates, so the mean is (c_A + c_B + 1)/2 codes, and N = c_A + c_B + 1.

The controller's waits are counted in clock cycles and sized for a clock of at most 1 MHz. Cycles below are counted from the clock edge that takes start.

| Cycle | Time at 1 MHz | Event |
|---|---|---|
| 0 | 0 | tmode high, swap low, half low, trim 100000 |
| 64 | 64 us | first strobe of search A, after CE has charged and settled |
| 64 + 34 k | | strobe k of search A (k = 0 to 5): cmp_clk high for one cycle, cmp_out read one cycle later |
| 236 | 236 us | last decision of A: c_A held, swap high, trim 100000 |
| 268 + 34 k | | strobe k of search B, each after a wait of 32 cycles |
| 440 | 440 us | last decision of B: N applied, swap and tmode low, done high, flag set if needed |

1. Hold rst_n low, then release it in step with clk. N is 65 (trim 100000, half high), the untrimmed mid-scale, and tmode is low.
2. Force 4.00 uA into CE from the tester, with at most 200 pF on the pin. With tmode low, CE stays near 0 V.
3. Raise start for one clock. The controller raises tmode, applies trim 100000 with half and swap low, and clears done and flag. MA becomes a diode, and the tester charges CE through its pin.
4. The controller waits 64 cycles. CE reaches MA's VGS (0.66 V at tt) in about 28 us, then the copy settles with a time constant of 4.5 us and the comparator tap with 4.0 us (the model bench's model_trim block run in the CI run of a6ca99f, schematic with extracted core; 26.0 to 30.2 us, 4.2 to 4.8 us and 3.5 to 4.9 us over the three corners).
5. Search A takes six decisions, MSB first. For each, the controller raises cmp_clk for one cycle, reads cmp_out in the next, and clears the bit under trial if cmp_out is high (OUT/3 above TREF, so R_T too high). It then sets the next bit and waits 32 cycles, which covers the TIA's settling and the tap's time constant.
6. The controller holds c_A, raises swap and applies trim 100000 again. After 32 cycles search B takes six decisions in the same way, but clears the bit when cmp_out is low, since the swapped comparator decides the other way round.
7. The controller applies N, drops swap and tmode, and raises done. flag rises when either search ended at code 0 or 63, where the target may lie beyond the ladder and the mean is not centred. flag clears at the next start or load.
8. Read trim[5:0] and half at done and store them with the part as N = 2 trim + half, together with flag.
9. Switch the 4.00 uA off, keep the code applied, and bring the cell current to zero. Read V(OUT) - V(VCM) and store it with N as the part's zero reading V_0. The tester closes the cell path for this reading: with no sensor and tmode low the control amplifier drives MA's gate high and the mirror copies a large current. The trim bench reads V_0 with RE tied to CE through the cell's 1 kOhm and 1 nF and no path from WE (its zero_mv), and the model with a cell that carries no current.
10. At every power-up the host applies the stored code through code_in[6:0] with one clock of load, and again whenever its temperature band changes (below).

In use the host takes the current as I = (V(OUT) - V(VCM) - V_0) / 100 kOhm. V_0 is the TIA's offset times its noise gain, about 1.9 at mid-scale. Its sigma of 1.0 mV under mismatch (model) is 0.2 % of full scale but 20 % of the 5 mV signal at 50 nA, so without the subtraction small currents read far from their value (Comparator offset and mismatch, below).

R_T rises with temperature, so away from 27 C the host loads the stored code plus the offset of the temperature band. The offsets below are in codes of the ladder, which are two units of N. N is clamped to 0 and 127.

| Temperature (C) | 0 to 4 | 5 to 19 | 20 to 33 | 34 to 48 | 49 to 62 | 63 to 70 |
|---|---|---|---|---|---|---|
| Offset (codes) | +2 | +1 | 0 | -1 | -2 | -3 |

The logic bench runs empstat_trim around the model (logic bench in the CI run of fdc21c9, model from block runs at tt, with the T-network also at the kit's high and low resistors). It covers 56 cases:

- three resistor corners at 0, 27 and 70 C and 1 MHz, with both trip points shifted by 0 and +-2 mV alike, and the same at 100 kHz and 27 C
- offsets of +-5 mV of opposite sign in the two positions, as the input pair's mismatch gives, which move each search by four to six codes
- 45 mV in one position alone, which drives search A to code 63 while B ends at 32
- a clock of 10 MHz, above the range

In every case within the clock range both searches ended at the best codes that the model allows, N and flag were as stated, and every strobe came at its cycle with the expected trial code, swap and half. With the opposite offsets, N stayed within one unit of the unshifted case in all 16 cases where neither search reached an end. In the two at low resistors and 0 C one search ends at code 63, where the target lies beyond the ladder; both are flagged and apply N = 115. The 45 mV case is flagged and applies N = 96. After a reset, a load, a reset in either search and a start while done was high, the outputs were as stated. At 10 MHz the first decisions are taken before CE has charged and the searches end at 63 and 62 instead of 32 and 32. A clock above 1 MHz must not be used.

On the transistor macro at tt, with empstat_trim in d_cosim, both searches end at code 32 and N is 65 (trim bench in the CI run of fdc21c9). The bench runs each search as its own ngspice run, the second clocking through the first search at 100 MHz and keeping only its own decisions. The plot below shows both searches at tt, search B from the run that clocks through search A and keeps only its own decisions (`make datasheet_plots` at b387f43, schematic with the core extracted).

![Trim search](plots/trim_search.png)

## Untrimmed gain error

The transimpedance at mid-scale before the trim, from the T-network alone (ladder bench in the CI run of fdc21c9, extracted T-network). The trim range is R_T at codes 0 and 63 in operation. The codes found are those of both searches of the trim bench at the corner's own temperature and supply, in the same run, with N = c_A + c_B + 1 in half-LSB units.

| Corner | R_T at code 32 (kOhm) | Gain error | Code 0 (kOhm) | Code 63 (kOhm) | Codes found (N) |
|---|---|---|---|---|---|
| tt | 100.20 | +0.2 % | 76.50 | 123.16 | 32, 32 (65) |
| ss_cold | 111.25 | +11.3 % | 84.67 | 137.00 | 19, 18 (38) |
| ff_hot | 88.48 | -11.5 % | 67.81 | 108.49 | 50, 50 (101) |

Most of the error is res_high_po's sheet resistance, which the kit's resistor corners move by -14.8 to +13.8 %, and the rest is its temperature coefficient between 0 and 70 C. The process corners move it too: ss widens poly by 11 nm, which lowers a 0.35 um resistor by 3.2 % and a 0.69 um one by half as much, and ff narrows it. R1 and R3 are drawn at 0.69 um and the ladder at 0.35 um, so the term R1 R3 G2 holds and R_T moves by 1.2 % from tt to ss or ff. The ladder spans 76.1 to 122.8 kOhm in trim mode at tt, one LSB being 741 Ohm (0.74 %), so that the code found at 27 C stays between 3 and 61 at every process and resistor corner and leaves room for the temperature table's -3 to +2 codes.

The trim at 27 C and 1.8 V (trim_drift) stores these N, at tt, ss with high resistors and ff with low resistors in the CI run of fdc21c9, and at the other corners in the crossings record (doc/crossings.md, In-use trim, at c2b74f0):

| Process | Resistors low | Typical | High |
|---|---|---|---|
| tt | 111 | 65 | 31 |
| ss | 115 | 67 | 35 |
| ff | 109 | 61 | 29 |
| sf | | 65 | |
| fs | | 65 | |

The highest is N = 115 at ss with low resistors (code 57 in both searches), which the table raises to 119 at 0 C. Four codes remain below the top there, 3 % of R_T or about 4 mV of comparator offset at the tap, and fourteen above the bottom at ff with high resistors (code 14), eleven once 70 C takes three off. No search ends at code 0 or 63 at any of these corners, so flag stays low (own rows trim_in_range and trim_in_range_in_use).

## Comparator offset and mismatch

The comparator decides on OUT/3, so an offset at its input moves OUT by three times as much at the trim point, where V(OUT) - V(VCM) is 0.4 V: 0.75 % of R_T a millivolt. The two searches cancel the offset that swaps with the inputs, and what stays is common to every part. The largest common part was the tap's 40 fF of wiring, which the TREF side did not carry, so each strobe's kickback left 0.49 mV at the tap in both positions (0.37 % of R_T). A matching 40 fF on the TREF side now balances it, and the trip-point bench, which strobes once a decision as the search does, reads 0.024 to 0.265 mV at the three corners with every cell extracted (CI run of fdc21c9), and read 0.001 to 0.118 mV on the schematic at the three corners and the twelve crossings (doc/crossings.md). The model record below was taken before that change (d81ee67), so its mean of both trip points still holds the 0.49 mV. It was not run again.

Device mismatch is recorded over 30 seeds at tt (doc/mismatch.md). The model record (`make mismatch_model` at d81ee67, model figures, parameters from the schematic with the mirror and control amplifier extracted) gives:

| Figure, model, 30 samples | Mean | Sigma | Worst | Unit |
|---|---|---|---|---|
| Comparator trip at the tap, inputs in place | 0.58 | 0.54 | 1.70 | mV |
| Comparator trip at the tap, swapped | 0.41 | 0.54 | 1.49 | mV |
| Mean of both, kept by the trim | 0.49 | 0.031 | 0.56 | mV |
| Stored code N | 65.6 | 1.3 | 68 | |
| Transimpedance after trim at 4 uA | 100.2 | 0.25 | 100.6 | kOhm |
| Transimpedance after trim at 1 uA | 100.2 | 0.35 | 101.1 | kOhm |
| Output at zero current, trimmed | 0.07 | 0.38 | 1.05 | mV |
| Its drift, 27 to 0 C and 27 to 70 C | -0.002, 0.007 | 0.008, 0.011 | 0.023, 0.025 | mV |
| Transimpedance at 50 nA, zero reading subtracted | 100.2 | 0.40 | 101.4 | kOhm |
| Transimpedance at 50 nA, not subtracted | 101.6 | 7.4 | 120.8 | kOhm |

Every sample reads within 98 to 102 kOhm from 1 to 5 uA, and at 50 nA once the zero reading is subtracted. Without the subtraction 20 of the 30 read outside that range at 50 nA, so a system that reads small currents must subtract V_0. The transistor macro trimmed at seeds 1, 2, 3 and 8 read 100.19, 100.40, 99.91 and 100.08 kOhm at 4 uA before the comparator's TREF side was balanced, and reads 99.54, 99.76, 99.91 and 99.77 kOhm with the balance (schematic with the mirror and control amplifier extracted, doc/mismatch.md). Seed 8 has 1.22 mV of comparator offset at the tap, so its two searches end three codes apart, and its trimmed R_T is a row of the sign-off (transimpedance_seed).

| Budget, sigma at tt | Plan | Single search (a6ca99f, transistors) | Two searches (model) |
|---|---|---|---|
| R_T at 4 uA after trim | 0.5 % | 1.21 % | 0.25 % |
| Output at zero current | 0.5 mV | 1.22 mV | 0.38 mV |
| R_T at 50 nA, zero reading subtracted | 1 % | not recorded | 0.40 % |

The potential error stays below 3 mV in every sample of the record of a6ca99f (worst 2.11 mV at Rw 100 kOhm). It has not been recorded again since the reference buffer and the TIA were resized.

## Temperature coefficient and drift

R_T's untrimmed coefficient is +513 to +515 ppm/K at tt, ss_cold and ff_hot (ladder bench, tnet_tc_ppm_k, CI run of fdc21c9, extracted T-network). Trimmed once at 27 C and held at that code, R_T would move by -1.25 % at 0 C and +2.35 % at 70 C (code 32 at tt). With the temperature offsets above, every reading of the transimpedance in use over 0 to 70 C, 1.62 to 1.98 V and 50 nA to 5 uA lies within 1.1 % of 100 kOhm at those three corners, the farthest being 101.09 kOhm at ff_hot (trim_drift, same run, every cell extracted). At the crossings of process and resistor corners the readings lie within 98.96 to 100.58 kOhm, except at fs, where 50 nA reads 104.62 kOhm at 70 C and 1.98 V from the TIA's offset drift (doc/crossings.md, In-use trim). That miss is listed in signoff/pending.

## Voltammetry limits

CE can only sink. In a scan, the double layer's charging current Cw dV/dt adds to the faradaic and resistive current, and when their sum is negative the control loop opens, the readout rests at zero and RE lags VSET until the cell has discharged. For a triangle of +-0.2 V around VSET 0.5 V with WE at 1.0 V and Cw of 1 uF, the model's record (doc/model.md, `make model_cv` at a6ca99f) gives:

| Scan rate | Largest Rw without clipping |
|---|---|
| 0.01 V/s | 10 MOhm |
| 0.1 V/s | 1 MOhm (10 MOhm clips half of each cycle) |
| 1 V/s | 300 kOhm (1 MOhm and 10 MOhm clip half of each cycle) |

In general the faradaic current plus (VWEB - V(RE))/Rw must stay above Cw times the scan rate.

A rising setpoint step is the same case. It needs reverse current, so the loop lets go and RE follows the double layer as it discharges through Rw, at the cell current over Cw, which is (VWEB - V(RE))/(Rw Cw). The time constant is Rw Cw (0.1 s at 100 kOhm, 10 s at 10 MOhm). A +10 mV step at 100 kOhm comes within 1 % in 2.06 ms at every sign-off corner (setpoint_step bench, below), and at 10 MOhm the same rate gives about 0.2 s.

![Voltammetry, transistors](plots/cv_tt.png)

![Voltammetry, model](plots/model_cv.png)

## Step responses

The macro holds the cell through supply steps anywhere in 1.62 to 1.98 V and through falling setpoint steps. The figures below come from `signoff sim` of the supply_step and setpoint_step benches at commit 9bdb0a1, at the three sign-off corners, on the schematic with the mirror and control amplifier extracted. Both benches integrate with gear at time steps of at most 5 us.

Supply steps have 10 us edges, with 1 uA in the cell (Rw 500 kOhm, 1 uF). Each step starts from the state left by the one before, and the first starts from the corner's own supply. The readout is V(OUT) - V(VCM).

| Corner | Step (V) | Readout before (mV) | Largest deviation (mV) | Back within 1 % (ms) |
|---|---|---|---|---|
| tt | 1.80 to 1.62 | 99.92 | 51.5 | 0.87 |
| tt | 1.62 to 1.98 | 99.76 | 120.1 | 0.89 |
| tt | 1.98 to 1.62 | 100.01 | 99.1 | 1.06 |
| ss_cold | 1.62 to 1.98 | 110.82 | 149.7 | 0.89 |
| ss_cold | 1.98 to 1.62 | 111.13 | 124.0 | 1.10 |
| ff_hot | 1.98 to 1.62 | 88.29 | 77.4 | 1.04 |
| ff_hot | 1.62 to 1.98 | 88.09 | 93.7 | 0.89 |
| ff_hot | 1.98 to 1.62 | 88.29 | 77.4 | 1.04 |

WE stays within 1.3e-8 mV peak-to-peak over the last millisecond after every step. The first edge is also run at 2 ns time steps, where WE stays within 1e-4 mV over the last 10 us of 40 us.

Setpoint steps have 10 us edges. The settling time is the time for RE to come within 1 % of the step around its final value.

| Step | Rw | tt settling (ms), overshoot | ss_cold | ff_hot |
|---|---|---|---|---|
| -10 mV | 100 kOhm | 0.34, 5.4 % | 0.44, 3.9 % | 0.32, 5.9 % |
| -10 mV | 10 MOhm | 2.74, 0 | 3.21, 0 | 3.02, 0 |
| -0.2 V | 200 kOhm | 2.53, 0.26 % | 3.81, 0.27 % | 2.17, 0.18 % |
| +10 mV | 100 kOhm | 2.06, relaxes | 2.06, relaxes | 2.06, relaxes |

The -0.2 V step is slew-limited. MA sinks its full-gate current (about 85 uA at tt) into the double layer until RE arrives. RE swings by at most 0.014 % of the step over the last millisecond of each run.

## Noise

![Input-referred current noise](plots/noise_spectrum.png)

The input-referred current noise rises above a few hertz, because the control loop's and the mirror's voltage noise reaches the cell through the 1 uF double layer. Integrated from 1 to 10 Hz it is 72.5 pA rms at 27 C and 71.0 pA at 70 C at 1 uA (noise bench, the CI run of fdc21c9, every cell extracted). At 27 C the control amplifier contributes 36.6 pA, the mirror 46.3 pA, the WE driver 40.8 pA and the TIA 10.0 pA. The plot is from `make datasheet_plots` at b387f43.

## DC transfer

![DC transfer](plots/dc_transfer.png)

## Layout

Every leaf cell is drawn in Magic by its own script under layout/, over the drawing helpers in layout/lib.tcl, with no router or generator beyond the kit's device generators. Each cell has its own sign-off configuration in signoff/ (the TIA's lists tia_amp and tnet), which runs Magic's and KLayout's DRC, LVS and its locked row on the extracted cell. The macro's configuration simulates every cell from its extracted netlist, with capacitance only, and the wire-load estimates between the cells stay in the macro's netlist until the top cell is drawn. Areas are bounding boxes and wiring is the extracted capacitance, both as printed by each cell's configuration in the CI run of fdc21c9.

| Cell | Configuration | Area (um2) | Wiring (fF) | Matching |
|---|---|---|---|---|
| bias | bias | 3,883 | 285 | MN1 between the two halves of MN2, R1 to R5 in the same ring, the output mirrors interleaved with MP1 |
| wedrv | wedrv | 42,028 | 5,382 | input pair ABBA with dummies, load mirror ABBA, its cascodes 1C 2C 2C 1C, CC and CS over the device rows |
| ota | core | 27,970 | 1,428 | input pair ABBA with dummies, sinks and cascodes in common-centroid rows |
| mirror | core | 10,201 | 320 | MA and MB ABBA ABBA ABBA ABBA with dummies, native pair interleaved |
| vcm | vcm | 20,624 | 2,756 | input pair in four rows (ABBA, BAAB, BAAB, ABBA), string as RT/2, RB, RT/2 with two dummies at each end, CC and CF over the pair |
| tia_amp | tia | 20,495 | 2,796 | input pair in four rows of twelve fingers (ABBA, BAAB, BAAB, ABBA) with dummies, loads M3, M4, M4, M3, Miller MIM over the pair beside the second stage |
| tnet | tia | 28,661 | 245 | ladder legs as unit segments (RB1, RB0 and RBH 1 : 2 : 4 about one centre), the OUT/3 divider's twelve units interleaved, dummies at both ends of each array |
| cmp | cmp | 15,721 | 1,432 | input pair ABBA by finger pairs, latch and reset devices mirrored about the centre line, g1 and g2 and p1 and p2 on shared tracks, both input paths equal |
| all leaf cells | | 169,583 | | |

The leaf cells take 0.170 mm2, inside the plan's 0.20 mm2 and above its 0.15 mm2 aim. The WE driver's compensation capacitors (CC 51 pF and CS 29 pF) are 40,000 um2 of MIM on their own. The T-network is 518 um tall, set by its long-leg array, and most of its box beside the short arrays is empty.

Every res_high_po is drawn at one of the kit's widths, and resistors that ratio share one width:

| Resistors | Width | Reason |
|---|---|---|
| T-network's ladder legs and RF | 0.35 um | area; one width keeps the binary ratios at the resistor corners; the ladder's DNL is 0.30 LSB at worst over 30 mismatch samples at tt (`signoff sim signoff/empstat.toml ladder --corner tt --samples 30` at c2b74f0, extracted T-network) |
| T-network's R1 and R3 | 0.69 um | the process corners move poly width, which shifts a 0.69 um resistor half as far as the 0.35 um legs, so R1 R3 G2 holds and R_T moves 1.2 % from tt to ss or ff, against 3.4 % with R1 and R3 at 0.35 um |
| OUT/3 divider and the comparator's matched network | 0.69 um | twelve units of 477.3 um (220 kOhm at tt) on both sides, so the two input paths stay equal; the divider's ratio error reaches R_T three times |
| reference buffer's string RT and RB, and RZ | 0.69 um | VCM = 2 x TREF rests on RT = RB |
| TIA's degeneration resistors | 0.69 um | at 0.35 um their share of the TIA's offset would double, by the kit's mismatch coefficient |
| bias resistor, WE driver's RL, TIA's RZ | 0.35 um | no ratio; area |
| WE driver's RZ and RS | 1.41 um | a few squares only |

![Drawn leaf cells](plots/cells_layout.png)

The controller routed through the stock OpenROAD flow on sky130hd fits an 80 x 80 um die with 37 flip-flops (2,163 um2 after synthesis). At a 1 MHz clock with a 5 % derate its worst setup slack is 693.7 ns and its worst hold slack 0.180 ns over the slow and fast corners, with no routing or antenna violation (`make flow` at 1fb35c0, 125 s).
