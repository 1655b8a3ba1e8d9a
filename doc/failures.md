# Design failures

Each entry is a failure met while building the first transistor-level macro, with its cause and the fix. Figures are from the schematic.

## Mirror and control loop

**Copy error at CE 0.3 and 0.7 V was 2.2 to 2.9 %.** The plan assumed an Early voltage above 50 V, but nfet_01v8 gives gds/ID of 0.08 to 0.13 /V at V_DS 0.5 V even at L = 8 um. With MB's drain held at the VGS of a single lvt regulating device, the V_DS difference between MA and MB followed CE, and the trim-mode copy moved by -0.67 % at ss_cold. Fix: the regulating device became a native pair (M4, M4R) that compares MB's drain with CE, fed by a tail that tracks the copy current.

**Regulated-cascode loop had 30 to 33 degrees of margin** at 1 and 5 uA, with its crossover at 5 to 8 MHz near the pole at MB's drain. Fix: a 1 pF MIM capacitor on the cascode gate, giving 78 to 83 degrees.

**Control amplifier gain was 37 dB**, because the lvt input pair reached only gm/ID 10 to 12 at W/L 12. Fix: W/L 48 at the same area and a 6.5 MOhm res_high_po load to an MA-replica diode, giving 41 dB with the output pole near 3.6 kHz.

**Control amplifier flicker noise was 4.9 uV/sqrt(Hz) at 1 Hz,** seven times the input pair's, from the NMOS folding sinks. Fix: stacks of two L = 20 um devices (the models bin L up to 20 um) with a higher cascode bias; 1.2 uV/sqrt(Hz) now.

**Control amplifier balance point at 0.51 V** instead of the 0.45 V centre of the gate's range, from unequal V_SD across the load mirror. Fix: the MA-replica diode was resized.

**Core benches oscillate in a transient.** In the benches built on the core bench (copy, copy_mc, offset_mc, core_copy, rgc_loop) the sensor current is forced into CE by an ideal source, so CE sees only MA's output resistance and a few picofarads, not the cell. The control amplifier, MA and that node then form a loop of their own. A 1 % current step into x at 5 uA set off a 0.9 V peak-to-peak swing at CE at about 840 kHz that did not decay, and at 50 nA a single excursion of 1.1 V at x followed by a slow drift (scratch runs of the core bench with the kick at 1 ns steps, tt, on the netlists of bef7dae, not kept). With 100 nF on MA's gate, which holds that loop still at these frequencies, the same kick left at most 0.08 uV at 5 uA, so the regulated cascode itself is stable with CE at a high impedance. These benches are DC and AC benches, so their DC figures stand, but rgc_loop read its margin with that loop closed, and its crossover (0.5 to 1.1 MHz) lies near that loop's swing. Fix: the core bench keeps the cell's 1 uF Cw from RE to a held 1.0 V WE (Rw stays out, because the sensor current is forced), so CE sees the cell as in the macro. The same 1 % kick at 5 uA then leaves 3.3 uV peak-to-peak at CE and 5.8 uV at x from 18 to 28 us after it, the slow settling of the control loop (scratch run of rgc_loop's deck with the kick at 1 ns steps, tt, files as at 36b3d21 with the bench change). rgc_pm moves from 76.8 to 77.9 degrees at tt and the copy error stays at 0.155 % (`signoff sim signoff/empstat.toml rgc_loop copy --corner tt`, same files). The regulated cascode is also kicked through the whole macro (Macro, below).

## WE driver

**Phase margin of 25 degrees** with 4 pF Miller compensation and 10 kOhm. Fix: cascode compensation into the input cascode's source, which removes the right-half-plane zero; 86 to 107 degrees now.

**Output impedance of 58 Ohm at 2.5 kHz,** because a simple first stage reaches a gain of only about 100 in this kit. Fix: lvt cascodes, long loads and cascode compensation; 8.3 Ohm at tt.

**Output impedance of 144 Ohm at ff_hot,** where the pass device's VSG of 0.37 V put the PMOS load in triode. Fix: a narrower pass device, wider loads and a lower cascode bias; 16.3 Ohm, still above the 13 Ohm target.

**Output impedance still 14.2 Ohm at ff_hot.** The load mirror's output conductance is set by its VSD, which equals the pass device's VSG (0.46 V), and hardly by its length: longer or wider loads gave 12.8 to 13.9 Ohm and cost phase margin, and a doubled standing sink gave 8.4 Ohm for 5.5 uA more supply current. Fix: a low-voltage cascoded load mirror, with weak-inversion loads at 128/8 um, cascodes at 32/2 um and a 107 kOhm res_high_po that sets the loads' VSD to about 0.2 V. The output impedance at 2.5 kHz is 1.4 to 2.4 Ohm with no added current (own row wedrv_zout).

**WE rang at 5 MHz in the working state.** With the cell held by the control loop, WE swung by about 0.29 to 0.46 V peak-to-peak at 3.4 to 5.5 MHz and never settled. The cascode compensation forms an inner loop (WE, CC into M1's drain, MC1, stage1, the pass device, WE) whose gain grows as the load at WE falls, and on the cell it sees only the pads and the RE and CE nodes in series with Cw. The driver alone rang with 80 fF and 2 pF of load and was quiet with 20 pF or more. No bench saw it. The loop bench reads its loop gain from the closed loop, which cannot show an unstable inner loop, and printed 69 to 85 degrees. The macro transients step at 1 to 200 us, where gear damps a 5 MHz swing away. Only the old power-up bench took small steps, and it ran for 19 minutes with trapezoidal integration (and over 30 with gear) for 3 ms of simulated time. Fix: RS and CS (1.0 kOhm res_high_po in series with a 20 pF MIM) from WE to VSS, a damped minimum load. The driver alone stays quiet from 80 fF to 200 pF of load at 0, 50 nA and 5 uA at tt, ss_cold and ff_hot, while 4 kOhm, or 10 pF with 4 kOhm, still rings. wedrv_pm falls from 69.3 to 66.7 degrees at ff_hot and wedrv_zout is unchanged. The loop bench and the supply-step bench now run a kick and an edge at 2 ns steps (rows wedrv_ring and supply_step_we_fast). On the old driver they print 133 to 421 mV and 288 mV at tt (`signoff sim signoff/empstat.toml we_loop supply_step` at bb5dcd7 with the old driver's netlist, schematic), and 0 and 1.8e-5 mV with the fix. Between 1 and 30 nF of load at WE the driver still rang (next entry).

**WE rang with 1 to 30 nF at WE.** Leads, shields, protection devices and a board filter can put 2 pF to 100 nF from WE to VSS. The driver's output impedance was R0 + sL with R0 of 1.4 to 4.2 Ohm and L of 37 to 66 uH, and its real part fell to zero and below between 300 and 700 kHz, where the pole of the 1024 um2 load mirror (about 900 kHz) lagged the phase and the lead of the 7.7 pF CC had not yet begun. L resonated with 1 to 30 nF at 135 to 740 kHz with a Q of 20 to 560, and 3 nF grew at tt. The damper cannot reach there, because 20 pF through 1 kOhm is a conductance of a few microsiemens at 400 kHz. The new kick bench (we_kick, below) printed up to 0.245, 0.083 and 4.8 mV at tt, ss_cold and ff_hot on the old driver, worst at 3 nF, 10 nF and 1 nF.

Fix: CC from 7.7 to 51 pF (160 x 160 um), RZ from 3.6 to 1.7 kOhm and CS from 20 to 29 pF. The larger CC current into the cascode source turns the inductance into a damped one, with a real part of Zout from about 20 kHz to 2 MHz, and the admittance's phase stays above -78 degrees from 1 kHz up. The lower RZ keeps CC's lead at 1 to 2 MHz (200 to 500 pF at WE), and the larger CS holds 20 pF at WE at ff_hot. From AC runs of the bare driver in a scratch deck outside the benches, Q is at most 2.8 from 2 pF to 100 nF at 0, 50 nA and 5 uA at every corner, worst at 100 nF. L is now 100 to 300 uH, and Zout at 2.5 kHz with 5 uA rises from 1.4 to 2.4 Ohm to 2.5 to 3.4 Ohm. A gain-boosted cascode under CC, tried in the same deck for a smaller capacitor, gave the CC path an inductive input and a growing ring near 10 MHz.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| wedrv_kick_load, old driver (mV) | <= 0.01 | 0.245 | 0.083 | 4.8 |
| wedrv_kick_load (mV) | <= 0.01 | 6.3e-4 | 5.6e-4 | 4.0e-4 |
| wedrv_pm (deg) | >= 45 | 113.8 | 115.5 | 111.0 |
| wedrv_zout (Ohm) | <= 13 | 2.52 | 3.35 | 2.83 |
| wedrv_ring (mV) | <= 0.01 | 9.9e-6 | 5.2e-5 | 1.1e-6 |

The figures are from the schematic, by `signoff sim signoff/empstat.toml we_kick we_loop --corner tt,ss_cold,ff_hot` at 73cdab4, the old driver's with the schematic of bef7dae under the same bench. we_kick puts each capacitance on the driver of the loop bench's cell and steps VWEB by 0.1 mV through 10 kOhm. The period is 2 pi sqrt(L C), with L the largest Im(Zout)/w of the driver from 1 kHz to 2 MHz at that corner and load, measured in the same run. WE is read from five periods after the step for five periods, at least 12 us after it (past the driver's own settling of about a microsecond) and for at least 5 us, at steps of a 200th of the period. The rings of the sweep have periods between half of that period and all of it, so each cycle gets at least 100 steps. At 100 nF at ss_cold the window runs from 173 to 345 us after the step, and the sweep adds about 30 s to a corner.

The driver's crossover on the cell falls from 0.8 to 1.1 MHz to 0.15 to 0.23 MHz, which lifts wedrv_pm. The rows that the driver can move stay met with the files of 73cdab4: at tt by `signoff sim signoff/empstat.toml loop potential noise iq supply_step setpoint_step startup --corner tt`, and at ss_cold and ff_hot by the same command with loop, supply_step and setpoint_step. control_pm is at least 73.3 degrees, noise 72.4 and 70.9 pA (the driver's share 40.8 and 42.1 pA), iq 37.4 uA, supply_step_we_fast at most 0.0054 mV and setpoint_overshoot at most 6.0 %.

The kick rows first took min and max through meas, which keeps seven digits, so they resolved only 1 uV at WE. Both kick benches now read meas pp.

## Readout

**TIA phase margin of 38 degrees at code 0** with a 7.2 pF Miller capacitor, as the 380 kHz crossover sat near the summing-node pole (about 5 pF through about 75 kOhm). Fix: 21.6 pF, crossover near 140 kHz, worst margin 65 degrees.

**VCM offset of -0.9 mV.** The sink device had four times the load diode's W/L at twice its current. Fix: half that W/L and L = 8 um in the pair and loads; -0.06 mV now.

**T-network 2.2 % high.** The first resistor lengths used the 317 Ohm/sq of the per-device model file, not the sheet resistance of the models that the benches load. Fix: lengths refitted as R = 299.5 + 324.8 (L + 0.247) Ohm for W = 1 um, and the fixed shunt branch set by simulation.

**Input pair of L = 25 um would not simulate** ("could not find a valid modelname"): the models cover L up to 20.2 um. Fix: 50/20 um.

**Reference buffer error of 2.9 mV sigma under mismatch** (V(VCM) less twice TREF, 30 seeds at tt), against 1 mV in the trim budget. The lvt input pair of 16/8 um gave about 1.4 mV of offset, because lvt pfets carry the kit's largest mismatch coefficient, and the NMOS loads of 8/8 um added about 0.8 mV, because they ran at a higher gm/ID (17 /V) than the pair (12 /V). VCM carries twice the offset. Fix: a pair of 256/10 um (gm/ID 19 /V), loads of 20/20 um and the sink at 40/20 um to keep the 2:1 ratio; 0.78 mV (doc/mismatch.md, Blocks at the trim point). A standard pfet pair would match twice as well for its area, but its source would sit near 1.5 V at ss_cold and leave the tail no room.

**Reference buffer margin of 9 to 15 degrees with the larger pair.** Its 4.6 pF gate behind the string's 200 kOhm made a pole near the 190 kHz crossover, and the larger pair's gm raised the crossover. Loads of 40/20 um, tried first, also put the mirror pole near 500 kHz. Fix: a 4.6 pF MIM across the upper string unit, which cancels that pole, a 7.2 pF Miller capacitor, and a 65 kOhm zero-nulling resistor whose zero leads the phase at crossover; vcm_pm is at least 67.7 degrees.

**TIA zero-current output of 1.0 mV sigma under mismatch,** against 0.5 mV. The load mirror (lvt pfets of 16/8 um at gm/ID 11 /V, against the pair's 26 /V) gave most of it, about 0.6 mV at the input, and the pair of 960 um2 a side about 0.25 mV. Loads in strong inversion would need so much gate area that the mirror pole would fall near the loop's crossover. Fix: 220 kOhm in each load source, which cuts the loads' gm about 3.5 times, and a pair of 288/8 um; 0.42 mV.

**Source resistors alone left a systematic TIA offset of 1.5 mV.** They lowered the mirror node by I R (0.26 V) while the output node stayed at M6's VSG, and the pair's low output resistance (gm/gds about 180) turned that drain difference into offset. M6 can take no source resistor, because OUT reaches 1.46 V at ss_cold, 0 C and code 63 (dcsweep, 132 kOhm at 5 uA). Fix: equal resistors in the drains of M3 and M4, with the mirror gate below M3's resistor and M6's gate above M4's, so both pair drains and both load VSD stay equal, and the loads' bulk at their sources so that their VSG matches M6's; -8 uV at tt.

**TIA phase margin of 49.5 degrees at ff_hot** with the larger pair, whose 9 pF gate lowered the summing-node pole, and with the degenerated mirror's pole near 600 kHz. Fix: the zero-nulling resistor from 6.5 to 26 kOhm, whose zero leads the phase at crossover; tia_pm is at least 69.7 degrees.

**The trim ran out of ladder at ss with low resistors.** Trimmed at 27 C and 1.8 V on ss transistors with the kit's low resistors and capacitors, both searches ended at code 63 (N = 127, flag high) and the transimpedance in use read 96.26 kOhm at 0 C, 1.62 V and 50 nA, against 98 to 102 kOhm (`signoff sim records/crossings.toml trim_drift --corner ss_0c_1v62_rc_low` at 40e02d4, every cell extracted). No bench trimmed there: trim and trim_drift ran only at tt, ss_cold (ss with high resistors) and ff_hot (ff with low resistors), and the crossings ran the ladder for its DNL only. The ladder's switches (lvt nfets, gate at VDD, source at VCM) were suspected first. The ladder bench with every switch gate at 3.3 V shows that they cost at most 0.46 % of R_T at code 63 (fs, low resistors, 0 C, 1.62 V) and 0.16 % at 1.8 V. The larger part is the kit's process corner itself: ss widens poly by 11 nm, which lowers every 0.35 um res_high_po by 3.2 % on top of the resistor corner's -14.8 %, and ff raises it by 3.4 %. The ladder had been sized for the resistor corners alone and left three codes at low resistors. Mid-scale must stay at 100 kOhm at tt (readout_tt), and R_T can't fall below R1 + R3, so neither re-centring nor a wider ladder alone could reach. Fix: R1 and R3 at 0.69 um and 30.1 and 44.0 kOhm, where the process corner's poly width moves them half as far as the 0.35 um legs, so R1 R3 G2 holds and R_T moves 1.2 % from tt to ss or ff instead of 3.4 %. Every leg and RF are 0.77 times as long, which makes one LSB 741 Ohm (0.74 %) and codes 0 to 63 76 to 123 kOhm in trim mode, with code 32 at 100.2 kOhm at tt. The switches are twice as wide, so Ron is 0.3 % of its branch at tt and 0.7 % at ss, 0 C and 1.62 V, and the temperature table follows the new LSB (one code each 14.4 K). The shunt current at code 63 and 5 uA rose from 4.3 to 5.7 uA, and the reference buffer's benches load it with that. The in-use trim now runs at every process and resistor corner in the crossings record, and two own rows fail when a search ends at code 0 or 63.

**tia_loop fell into a dead state at code 63 and 5 uA at ss and 0 C** once the ladder was widened. Its op settled with VCM near VSS and the summing node pulled below VSS by the bench's ideal current sink, and ngspice's nodesets did not move it. A transient with the loop closed and the current ramped to 5 uA held the working state (OUT 1.401 V, VCM 0.801 V), and the macro's DC sweep at code 63 at that crossing stays linear to 5 uA (0.012 %FS after a gain fit). Fix: tia_loop and kick_tia sink the copy through a kit nfet mirror, as MB does, so the summing node can't go below VSS, and the op finds the working state.

## Bias and comparator

**Comparator kickback left about 5 mV of offset with equal input capacitors alone.** The tap recovers through 0.6 MOhm x 4 pF (2.4 us) and TREF through 10 kOhm (40 ns), so the tap kept about half of each 8 mV kick as a shift that TREF did not have. Fix: a matched 0.6 MOhm res_high_po network in series with the inverting input inside the comparator, so that both inputs recover alike.

**Comparator idle leakage of about 1 uA at ff_hot** through an lvt tail switch and lvt logic. Fix: standard pfet_01v8 for the tail switch and logic; 112 nA at ff_hot now.

**Trip band that depended on the previous decision** (0.38 to 0.47 mV at ff_hot), from residue left between the latch nodes through reset. Fix: equalizers across both internal node pairs, stronger reset and a 32 um2 input pair; 0.1 mV.

**Comparator offset of 3.1 mV sigma under mismatch,** which the OUT/3 divider turns into 2.3 % of the trimmed transimpedance (doc/mismatch.md). The lvt input pair (16/2 um, the kit's mismatch coefficient for lvt pfets is nearly twice that of pfet_01v8) gave most of it, and the small reset devices MR1 and MR2 on the first-stage nodes the largest share of the rest, ahead of the latch devices M5, M6, M3 and M4 (runs with mismatch on one group of devices at a time, worst seed). Fix: a pfet_01v8 pair of 64/4 um in 8 fingers, M3 and M4 at 4/1 um, M5, M6, MR1 and MR2 at 2/0.5 um. The sigma is 0.68 mV over the same 30 seeds (doc/mismatch.md, `make mismatch` at a6ca99f), and cmp_trip_point is 0.068, 0.018 and 0.138 mV at tt, ss_cold and ff_hot.

**Trip point of -0.12 mV in both swap positions** once the bench's tap came from the T-network's own divider (0.9 MOhm units) while the comparator's TREF network still had units 2.2 % longer. The two inputs recovered from each kick at different rates, and such an input-path asymmetry stays in the mean of the two searches, which cancels only the comparator's own offset. Fix: the comparator's network in the T-network's unit segments; cmp_trip_point is 0.0375 mV at tt in both positions, 0.0375 and 0.0525 mV at ss_cold and 0.1125 mV at ff_hot.

**Wrong first decision in the swapped position after tm rose.** The gates, held at VDD while tm is low, share their charge with the input capacitors when the swap switches close, and the tap recovers through 0.6 MOhm x 4 pF. The bench's decision-time test strobed 0.5 us later. Fix: the bench starts the clock 10 us after tm; the controller's wait before its first strobe must cover the same settling.

**Comparator trip of 0.49 mV at the tap in the macro, common to both swap positions.** In the whole macro at tt without mismatch the comparator trips 0.485 mV above TREF in both positions when it is strobed as the search strobes it (benches/trip_strobe.sp), while the trip-point bench reads 0.048 mV. The cause is the tap's 40 fF wire-load estimate (cw_third in spice/empstat.spice), for which the comparator's TREF side has no counterpart. Each strobe kicks both gates in common mode, and the tap, behind 0.6 MOhm, holds slightly more capacitance than the matched node behind the TREF network. The single-strobe bisection of model_cmp (the comparator on the T-network's divider with an ideal OUT) reads -0.001 and 0.003 mV, and 0.485 and 0.489 mV with 40 fF added on the tap. These are scratch runs on the netlists of c530e8f, not kept. The swapped searches can't cancel it, so by the trim-point relation it raises the trimmed R_T by about 0.36 %, and it exceeds the 0.33 mV that the trip-point row allows.

The trip-point bench missed it twice over. It had no wire load on the tap, and it strobed a slow ramp every 1 us, which averages each decision's kickback into a DC shift of Q f R on each input. That shift is the same on both inputs, whatever their capacitance, so even with 40 fF on the tap the ramp read 0.048 mV (`signoff sim signoff/empstat.toml cmp_trip --corner tt` with the tap's wire load added to the bench, old comparator, not kept). Fix:

- C3, a 40 fF MIM (4.3 x 4.3 um) from the comparator's TREF-side capacitor node to VSS, so both inputs carry the same load. It is the cell's last device, so that the mismatch draws of every device before it are unchanged. When the cells are drawn, C3 must be sized to the tap's extracted wiring.
- The comparator's block benches (cmp_tap.inc, model_cmp, model_trim) carry the macro's 40 fF wire-load estimate on the tap.
- cmp_trip finds each swap position's trip by bisection with single strobes, 30 us after tm rises, as the search decides (13 decisions over +-8 mV).

With the new bench the old comparator reads 0.476 mV at tt and misses the row, and the fixed one reads 0.0049 mV in both positions (`signoff sim signoff/empstat.toml cmp_trip --corner tt`, schematic, each with its own comparator under the new bench, before a3e8161 was committed). With C3 and without the tap's wire load it reads -0.47 mV in the model_cmp deck (scratch run), so the balance only holds while the tap's wiring stays near its estimate.

**Start-up pull-up would not release:** one pfet of W/L 0.42/20 out-pulled the W = 1 um sense device at 1.8 V, so the injector kept adding current. Fix: a W = 4 um sense device and three pull-up devices in series.

## Macro

**No working state cold at low supply (review F1).** At 0 C and 1.62 V the macro's op failed on every process once the sensor current passed about 1 uA, or at higher codes, and ngspice's transient fallback ended in a snapshot with 230 to 340 uA still charging the cell's capacitors (ss_cold at Rw 100 kOhm: VCM 0.46 V, summing node 10 mV, 224 uA through Rc). Nodesets only moved the failure: the first cut's nodesets did not mend tt at 0 C, 1.62 V, whose 4 and 5 uA readings stayed in that snapshot in the 2026-12-23 CI run. Two scratch runs on the first-cut TIA (decks built from the potential bench at ss_cold, Rw 100 kOhm, on 2026-12-24, not kept) showed that the circuit has no second equilibrium at that point. A transient started from the fallback's end state returned to the working state within 5 ms (VCM 0.801 V, RE 0.501 V, 4.99 uA), and Newton converged at once from the node voltages of that settled state. The cause was the TIA's input pair. Its standard nfet_01v8 devices at L = 20 um need about 0.62 V of VGS at ss, 0 C, so with VCM at 0.8 V the tail sat at 0.18 V and its sink was at the edge of saturation. Newton's path from a plain start crossed the region where the TIA lost its tail, and from there every stepping method failed. Fix: the input pair is nfet_01v8_lvt at 120/8 um (960 um2 a side), which gives the tail about 0.2 V more room. Newton now converges at the three sign-off corners and in the core benches with the real reference buffer (review F5), and on the schematic at every point of the rows potential_cold and readout_cold (0 C, 1.62 V). On the extracted core a few of those points needed more iterations (below). The TIA's noise share fell from 30 to 17 pA. Every macro bench now checks VCM, the summing node and RE against their targets and prints a failing figure when the state is wrong.

**Transimpedance in use moved by 4.6 % over 0 to 70 C** after a trim at 27 C and 1.8 V (98.0 to 102.6 kOhm), from res_high_po's temperature coefficient, which the ladder and T-network share. The plan's budget had no drift line. res_xhigh_po could not be used to compensate, because ngspice loses its coefficient. Fix: the host loads the stored code plus an offset by temperature band through code_in and load at every power-up (scripts/trim_temperature.py). The T-network's untrimmed coefficient is +520 ppm/K at every corner and the LSB is 621 Ohm, so one code covers about 12 K.

**Reference buffer out of sink at ff, 70 C, 1.62 V.** With code 53 and 4 to 5 uA the shunt current into VCM needed more sink than MSK (4/8 um) could give with its gate at the top of the error amplifier's swing, so VCM sat 7 to 11 mV high and the trim_drift readings there failed their state check. Fix: MSK at 16/8 um with the amplifier's loads MLA and MLF at 8/8 um, keeping the 2:1 ratio that cancels the offset at zero shunt current; VCM is 1.2 mV high at that point and vcm_pm is at least 66.5 degrees.

**Macro op failed at a few cold, low-supply points with high codes.** After the TIA fix, Newton converged at the three sign-off corners and at most of the 0 C, 1.62 V points, but which of the rest converged depended on the start. With nodesets on the loop targets only, runs fell back to the transient op at tt and ff between 2.5 and 5 uA at codes 52 to 63. Nodesets on the nodes whose working value follows from the bench (the TIA output from a rough R_T(code), the T-network tap and the copy drain) cleared most of them, and adding the TIA's output-stage gate or the cascode gate cleared one point and broke others. A supply-ramp transient reached the working state at every one of these points, but on the extracted core a run took 20 s to 3 min, because MA charges the 1 uF double layer with 60 to 90 uA at full gate. Continuation in Rw, in the supply and in temperature failed at the first point or took over 10 minutes, and more gmin or source steps did not help. Newton simply ran out of iterations: from those nodesets it needs more than the default 100 (and 50 in each stepping) to settle the macro's five loops. Fix: itl1 and itl2 of 500 in the configuration's ngspice options.

**Trimmed transimpedance spreads far under mismatch.** Over 30 mismatch samples at tt with the first comparator, the transimpedance after trim had a sigma of 2.3 % at 4 uA, and 11 samples read outside 98 to 102 kOhm there. The comparator's offset (sigma 3.1 mV at the tap, from its own 30-seed bench) explained nearly all of it, because the OUT/3 divider triples it at OUT against the 0.4 V of the trim point. The specification's row is without mismatch and is met. Fix: the comparator was resized to an offset sigma of 0.68 mV (above), 0.51 % of R_T. The record run again at a6ca99f (doc/mismatch.md) gives a sigma of 1.21 % at 4 uA, with 2 of 30 samples outside 98 to 102 kOhm (102.7 and 102.3 kOhm). The block record (doc/mismatch.md, Blocks at the trim point) splits the rest: e was 2.9 mV sigma (0.73 % of R_T), the zero-current output 1.0 mV (0.26 %) and the divider's ratio 0.033 % (0.10 %). The buffer and the TIA were resized for their budgets (Readout, above), and the comparator's offset is now cancelled by two swapped searches (Swap switches, below). The model record at d81ee67 gives 0.25 % sigma at 4 uA, 0.38 mV at zero current and 0.40 % at 50 nA with the production zero reading subtracted (doc/mismatch.md, Trim under mismatch).

**Power-up bench started with the double layer charged to 1 V.** Under uic ngspice starts each node with a nodeset at that value, so WE began at 1.0 V and the cell's inner node at 0 V. The loop cannot discharge Cw, and at 3 ms RE sat at 0.12 V with -5.5 uA in the cell (trapezoidal run at 06d5044, tt). Fix: the power-up bench starts every node with a nodeset at 0 V and runs 10 ms. It reaches the working state at tt with RE 0.50068 V and 4.993 uA (gear, 9bdb0a1). The trapezoidal run of the same deck ends at the same RE and 1.3 nA lower.

**Trimmed transimpedance spreads far under mismatch.** Over 30 mismatch samples at tt with the first comparator, the transimpedance after trim had a sigma of 2.3 % at 4 uA, and 11 samples read outside 98 to 102 kOhm there. The comparator's offset (sigma 3.1 mV at the tap, from its own 30-seed bench) explained nearly all of it, because the OUT/3 divider triples it at OUT against the 0.4 V of the trim point. The specification's row is without mismatch and is met. Fix: the comparator was resized to an offset sigma of 0.68 mV (above), 0.51 % of R_T. The record run again at a6ca99f (doc/mismatch.md) gives a sigma of 1.21 % at 4 uA, with 2 of 30 samples outside 98 to 102 kOhm (102.7 and 102.3 kOhm). Still open: the remaining 1.1 % is not separated; the trim point's other terms are the OUT/3 divider's ratio and VCM against twice TREF. At 50 nA the output offset (sigma 1.22 mV, TIA and reference buffer) is 24 % of the 5 mV signal. The datasheet states both.

**Voltammetry error read on the print grid.** The cv bench ran linearize and took the error on its 100 us print step, which stepped over the largest error: it comes 37 to 53 us after the triangle's turn at 620 ms, where the cell current falls from 4.5 to 2.5 uA with a time constant of about 70 us. The bench read 0.44, 0.58 and 0.35 %FS at tt, ss_cold and ff_hot where every time point gives 0.68, 0.82 and 0.59. Fix: the gain is still fitted on the even 100 us grid, and the error is read at every time point of the run (`signoff sim signoff/empstat.toml cv` at 149c46f, and the CI run of fdc21c9, every cell extracted; limit 2 %FS).

**Ringing of the other loops, looked for with kicks at fine time steps.** A phase margin read from a closed loop cannot show an unstable inner loop, and the long macro transients run on gear at microsecond steps (WE driver, above). The control loop, the regulated cascode, the reference buffer and the TIA were therefore each kicked once at each sign-off corner, on trapezoidal integration, with steps of about a thousandth of the crossover period that the loop benches give at tt, ss_cold and ff_hot, or finer. Each window starts at least two and a half crossover periods after the kick and spans at least three more. Over the window we take out a fifth-order polynomial in time, because through the macro the nodes drift by up to 60 mV while the cell's capacitors settle, and read the peak-to-peak of what remains. Its zero crossings, counted with a hysteresis of 20 % of its peak and at least 1e-11 V (the last digit written), tell an oscillation from the fit's own error, which crosses at most 7 times.

| Loop | Kick | Steps | Window after the kick |
|---|---|---|---|
| Control loop, whole macro, Rw 100 kOhm and 10 MOhm | 0.1 mV on VSET through 10 kOhm | 2 ns | 9 to 39 us |
| | | 0.5 us at 100 kOhm, 20 us at 10 MOhm | 1.5 to 3.5 ms, 72 to 170 ms |
| Regulated cascode, whole macro, 50 nA and 5 uA (Rw 10 MOhm and 100 kOhm) | 1 % of the cell current into x | 1 ns | 9 to 29 us |
| Reference buffer with the TIA at code 63, shunt 0 and 4.3 uA | 0.1 mV on TREF through 10 kOhm | 2 ns | 39 to 99 us |
| TIA, codes 0 and 63 at 0 and 5 uA, trim mode at 0 and 4 uA | 1 nA into the summing node | 2 ns | 59 to 149 us |

No loop keeps swinging in its window. The table below gives, at each corner, the largest residual of any node and run, and the largest residual with more than 7 crossings, where an oscillation would show.

| Loop | Largest residual, tt / ss_cold / ff_hot | Largest with more than 7 crossings |
|---|---|---|
| Control loop | 3.50 / 3.00 / 1.22 uV (OUT at 100 kOhm, 2 ns steps, 2, 2 and 6 crossings) | 0.0041 uV |
| Regulated cascode | 0.079 / 2.61 / 0.034 uV (OUT or the copy node at 5 uA, 7, 2 and 1 crossings) | 0.0010 uV |
| Reference buffer | 1.2e-4 / 3.7e-5 / 1.8e-5 uV | none |
| TIA | 1.2e-4 / 1.5e-4 / 1.8e-4 uV | 1.8e-4 uV |

The control loop's largest residuals are the fit's error on OUT, which moves 46 to 59 mV in that window as the cell's capacitive current settles through the TIA, and at ss_cold the TIA's own settling early in the window. The residuals with more crossings are 0.005 uV or less, which is solver noise, so no ringing frequency is seen in any window. WE stays within 0.011 uV of its fit in every control-loop run, so the WE driver does not ring in the loop either. The buffer and the TIA have settled to within 0.0001 uV before their windows open. The reference buffer and TIA lines are from `make kicks` (`signoff sim -j 2 --out build/records/kicks records/kicks.toml kick_loop kick_rgc kick_vcm kick_tia --corner tt,ss_cold,ff_hot`) at a2bd203. The control loop and regulated cascode lines are from the same command with kick_loop and kick_rgc alone at b387f43, after the WE driver's new compensation (WE driver, above), from 06:01 to 06:06 UTC. On the driver of a2bd203 the control loop's line was 1.52 / 9.70 / 1.22 uV, and 0.0044 uV with more than 7 crossings. All runs are on the extracted mirror and control amplifier and the other blocks' schematics. The crossovers are from `signoff sim signoff/empstat.toml loop rgc_loop vcm_loop tia_loop --corner tt,ss_cold,ff_hot` at bef7dae. Not run: the crossing corners, mismatch, and the WE driver's own loop, which has its own kick (wedrv_ring). No row was added.

## Control amplifier

**Control amplifier's gain collapsed at low current when hot (review F3).** At ff_hot and 50 nA MA's gate sat at 0.287 V, below the folded-cascode output's floor of about 0.35 V (sink stack's saturation voltage, 0.09 V of slack at the fold node and MC2's own), so MC2 went into triode (VDS less Vdsat -0.106 V), the gain fell to 28 and the potential error reached 2.68 mV. Fix: MA and MB at W/L 2 (24/12 in 8 fingers, Vdsat 0.126 V at 5 uA at ss_cold against the 0.15 V bound), which lifts the gate by about 0.1 V (0.382 V at ff_hot, 50 nA); sinks twice as wide (40/40 stacks) for a lower saturation voltage, and the cascode bias lowered (MNC 1.1/20) so the fold nodes sit 0.08 V above the sinks' saturation at every corner; MC2 keeps 0.049 V at ff_hot, 50 nA and the gain is 205 to 230 there (margins bench). Potential error 0.77 mV at ff_hot, 50 nA.

**Control amplifier's noise share of 55 to 59 pA against its 35 pA line.** The folding sinks gave 47 pA and the input pair 31 pA. Widening the sinks alone barely moves their flicker noise in these models; what divides their share is the pair's gm. Fix: 4 uA tail with the sinks kept at 2.5 uA (cascode branch 0.5 uA) and a 600 um2 pair (W = 240 um); the share is 36.6 and 35.4 pA at 27 and 70 C, the total 77.1 and 75.8 pA. The mirror's share rose from 43 to 46 pA with MA and MB at half their area.

## Layout

**The first control-amplifier layout shorted ib to VSS.** The load resistor was placed beside the first row, and its guard ring overlapped the sinks' ring of the wider row above it. Fix: the resistor and the channel risers go to the right of all rows.

**The folding sinks' row grew to about 325 um** once the sinks became 4 fingers of L = 20 um. Fix: the sinks are split into two rows with a channel each, the lower devices one 8-finger ABBA device and the cascodes placed MN1A, MN2A, MN1A, so both stay common-centroid.

**WE driver's kick on 100 nF missed once drawn.** The first wedrv layout read 0.0137 mV on wedrv_kick_load at tt (limit 0.01 mV, at 100 nF and zero load), where its schematic reads 6.2e-4 mV. The extracted wiring raised the driver's inductive output impedance: stage1 carried 79 fF, mostly channel tracks running to ties at the far right of the cell, and the output impedance at 2.5 kHz at zero load rose from 3.92 Ohm without the cell's wiring to 4.39 Ohm with it (ngspice on edited copies of the extracted netlist, tt). Fix: the upper channels are tied left of the rows, and the stage1 and mirror devices (MC1, MC2, MPASS, MP1C and MP2C) sit at the left end of their rows. stage1 fell to 39 fF and the kick to 1.05e-3 mV at tt (`signoff sim signoff/empstat.toml we_kick --corner tt` at 815481f, extracted bias and driver). The 100 nF case stays the one most sensitive to wiring on stage1.

**m3 below its minimum area at the MIM plates' via stacks.** A via3 stack that brings a top plate out leaves a 0.44 um m3 pad, under the 0.24 um2 minimum (KLayout m3.6, Magic met3.6), in the WE driver and the TIA. Fix: a 0.6 um m3 square at each stack.

**T-network first sized on the wrong resistor model.** The segments were first sized on the kit's separate fixed-width models (1112 Ohm/um at 0.35 um), while signoff loads the combined models, where the 0p35 and 0p69 resistors are the generic model at that width (325 Ohm/sq with weff). The ladder bench then read R_T at code 32 of 88.97 kOhm and a DNL of 1.09 LSB at tt, and the model's R_T table fell at 3 steps. Fix: every segment resized on the combined model, so that each leg keeps its earlier resistance with its heads.

**Ladder legs at two widths lost their ratios at the resistor corners.** With RB5 and RB4 at 0.69 um and the other legs at 0.35 um, the ladder's DNL without mismatch was 0.257 LSB at ss_cold, against 0.010 LSB before, because the effective width moves differently at each width. Fix: every leg at 0.35 um. The DNL is 0.0055 LSB at ss_cold and 0.0017 LSB at ff_hot (`signoff sim signoff/empstat.toml ladder` at d2648fa, extracted T-network).

**A resistor entered as one instance for several drawn segments failed LVS.** LVS merges series resistors and compares their lengths within 1 %, and an instance whose length allowed for the heads between the drawn segments was 2 % off for the short legs (R1, R3, RZ). Fix: legs of short segments are entered segment by segment in the schematic, which matches both LVS and the simulation.

**The MIM array's plates were joined column by column only,** so LVS saw six capacitors for the TIA's Miller capacitor, and a first m4 bridge across the top row shorted the top plates to the bottom-plate stubs between units. Fix: the bottom plates are bridged on m3 along the bottom row, and the top-plate stubs rise above the array's edge and join there.

**The drawn comparator tripped 7 mV off at tt.** The first extraction of cmp tripped at -7 mV with the inputs in place, and a second at about 1.6 mV either side, against 0.0049 mV on the schematic. The trip moved by about 2 to 3 mV for each femtofarad of imbalance between p1 and p2, or of their coupling to rst: g2 ran beside p1 and p2 beside rst, the risers sat on one side only, ties crossed the ends of the rows, and the pair's drains had five strips against four. Fix: every device mirrored about the centre line (the right-hand ones flipped so that their gates drop on the left), g1 and g2 and p1 and p2 each on one shared track split at the centre, quiet full-width tracks beside them where no tie crosses, mirrored risers and tail and VDD drops, the pair as ABBA by finger pairs so that each drain has four strips, and the equalizer gates dropped from their centre with MEQ2's p1 drop trimmed to 0.57 um. The extracted trip is +0.048 and +0.007 mV at tt, -0.048 and -0.095 mV at ss_cold and +0.196 mV at ff_hot (inputs in place), against the 0.33 mV row (`signoff run signoff/cmp.toml` at 6048476).

**The comparator's trip moved by 0.45 mV with the T-network's divider at W = 1 um.** The matched network had moved to W = 0.69 um while the divider in the comparator's bench was still at W = 1 um, and the trip at tt read 0.456 mV on the comparator's schematic. Both are now 12 segments of 0.69/477.3 um (220.06 kOhm at tt), equal to the old 692.5 um at W = 1 um.

**Reference buffer's pair failed latch-up spacing (LU.3)** with four rows of fingers in one well. Fix: well taps between the rows.

**MIM rules set the comparator's and the buffer's floor plans.** No via2 may sit under a MIM, unrelated m3 must stay 1.34 um from a MIM (the neighbouring MIM included) and 1.2 um from its bottom plate. The via stacks, the spacing between C1 and C2 and the risers' positions follow from these. A strap of CC's bottom plates first landed in the gap between two rows of units and left them open.

**A two-finger short device had one gate floating.** The kit's generator contacts alternate fingers at opposite ends. Fix: both rows of contacts are joined to the gate bar.

**Macro benches lost their nodesets once the reference buffer was drawn.** With vcm's layout key in the macro's configuration, every deck on benches/macro.inc failed with a .nodeset syntax error: signoff had rewritten v(xdut.xtia.xnet.t) to v(xdut.xtia_xnet_t) and v(xdut.xcore.xmirror.x) to v(xdut.xcore_xmirror_x), as for probes into a flat extracted cell. signoff reads a net named like a drawn cell (VCM) in an instance line as an instance of that cell, here of vcm. The same deck with that pin's net renamed ran and met its rows. Fix: in every deck whose macro or TIA instance has a VCM pin, the pin's net is vcm_pin, tied to VCM through a 0 V source, so the probes and nodesets stay as they were.

**The planted ladder fault stopped applying once the T-network was drawn.** It patched RB5's line in the T-network's schematic, which the drawing replaced by two segments, and the macro's configuration simulates the extracted cell, so a schematic slip could no longer reach the ladder bench at all. The CI run of fddcdbe failed on it. Fix: the slip is now in layout/tnet.tcl (the RB5 and RB4 unit entered as 32.52 um instead of 35.22 um) and is built with `make layout`. ladder_dnl and model_rt_dnl then read 1.15 LSB at ff_hot (`signoff run signoff/empstat.toml --only faults` at d39ba16).

## Trim controller

**Trim waits counted in clock cycles (review F10).** The 64-cycle wait after tmode rises covers CE's charge through the tester's 200 pF (about 28 us to MA's VGS at tt) and the settling of the copy and the tap (time constants of 4.5 and 4.0 us at tt in the CI run of a6ca99f) only up to about 1.4 MHz. Above that the first decisions see a tap that has not risen, so every bit is kept. Fix: the waits stay at 64 and 32 cycles and the clock range is stated as 100 kHz to 1 MHz. The model carries the trim-mode settling from a block transient, and the logic bench runs at both ends of the range and must see the search miss at 10 MHz.

**Ladder at its end with low resistors at 0 C.** The first logic bench counted a target beyond code 63 as a failure, and one case hit it: low resistors, 0 C and 2 mV of added comparator offset, where even code 63 leaves OUT/3 below TREF. R_T's +520 ppm/K takes 1.4 % off at 0 C, on top of the low corner's 11.6 %, so the ladder has about three codes left there. The search then ends at 63, which is the best the circuit allows, and the bench now checks exactly that and counts the case as saturated. Not changed in the circuit then: the trim is done at 27 C, where low resistors with that offset needed code 62, one code from the end. The ladder was later widened (Readout, the trim ran out of ladder at ss with low resistors).

**Comparator trip points read from a clocked ramp.** The model bench first took each swap position's trip point from a ramp of the tap with a strobe every 1 us, as the trip-point bench then did. The kickback residue of each decision (0.6 MOhm with the 4 pF MIM, 2.4 us) was still on the inputs at the next strobe, so the trip point moved with the ramp's direction. In scratch runs of three mismatch samples (the model bench's deck at seeds 1 to 3 with the ramp reversed, not kept) a rising and a falling ramp differed by 0.24 to 3.0 mV. The search strobes once after 32 idle cycles and sees none of this. Fix: model_cmp finds each trip point by bisection with single strobes from the settled operating point. A second strobe 34 us after the first gave the same trip points within 0.04 mV (seed 1, scratch run).

**Swap switches set the comparator's offset under mismatch.** Over 30 model samples (at 1fb35c0) the comparator's trip point at the tap had a sigma of 2.52 mV with the inputs in place and 1.75 mV swapped, and the mean of the two, which the trim keeps, 1.64 mV. That mean alone spread the trimmed R_T at 4 uA by 1.24 % sigma. Each position reaches the input pair's gates through its own two switches (nfet_01v8, 1/0.5 um, about 2.3 kOhm), and with the pair's 2.2 pF of gate the kick of a decision still passed through them while the latch regenerated. Their mismatch therefore made an offset of its own in each position, which the mean only averages. Fix: the four switches at 10/0.15 um (about 70 Ohm). In the comparator's own bench (cmp_offset_mc, seeds 1 to 6 at tt, scratch runs on the netlists of 640914c with only the switches changed) the mean of both positions fell from 1.80 to 0.040 mV sigma, and each position's offset from 2.6 and 1.44 to 0.57 and 0.58 mV. cmp_trip_point holds in both positions at every corner (0.0475, 0.0225 and 0.1075 mV at tt, ss_cold and ff_hot, signoff sim at 70d0976).

**Reference buffer's error of 2.9 mV sigma.** Over the same 30 model samples, VCM less twice TREF had a sigma of 2.92 mV, against the 1 mV that the plan gives the buffer ("Trim under mismatch"). It reaches the trim point at a quarter, so it spread the trimmed R_T at 4 uA by 0.73 % sigma by itself. Fix: the buffer's pair at 256/10 um and its loads at 20/20 and 40/20 um (Readout, above); its error is 0.78 mV sigma in the block record (doc/mismatch.md, Blocks at the trim point).

**The transistor trim bench ran out of time.** With the second search clocked through the first at 100 MHz, each search run took more than 30 minutes under a loaded machine, and signoff stopped both. A free-running 100 MHz pulse source sets a breakpoint at every edge, so the whole run stepped at 0.45 ns on average (66,219 time points in the first 30 us). Fix: the fast clock gives only the 145 pulses of its window (pulse's count argument), and the same 30 us take 2,565 time points and 6 s instead of 81 s.

**Model's R_T in operation below the transistors' at equal codes.** At seeds 1, 2 and 8 the model trimmed to the transistors' codes but read R_T at 4 uA 0.11, 0.19 and 0.07 % below them (doc/mismatch.md, Model against the transistor trim at four seeds). The ladder's conductances came from the macro's trim-mode slopes at the seed, divided by the trim-mode copy error of the core's block deck, and the copy error in operation came from the same block deck. That deck draws its own mismatch, so the model took the block deck's ratio of the copy in operation to the copy in trim mode, not the macro's. Fix: the whole-macro run at the seed reads the copy error in operation (code 32, Rw open, the faradaic current at each point of the loop table). R_T at the transistors' codes now agrees within 0.002 % at the four seeds (records/mismatch.toml, agreement_1 to agreement_8, at 6fa3c56).
