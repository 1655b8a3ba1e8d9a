# Design failures

Each entry is a failure met while building the first transistor-level macro, with its cause and the fix. Figures are from the schematic.

## Mirror and control loop

**Copy error at CE 0.3 and 0.7 V was 2.2 to 2.9 %.** The plan assumed an Early voltage above 50 V, but nfet_01v8 gives gds/ID of 0.08 to 0.13 /V at V_DS 0.5 V even at L = 8 um. With MB's drain held at the VGS of a single lvt regulating device, the V_DS difference between MA and MB followed CE, and the trim-mode copy moved by -0.67 % at ss_cold. Fix: the regulating device became a native pair (M4, M4R) that compares MB's drain with CE, fed by a tail that tracks the copy current.

**Regulated-cascode loop had 30 to 33 degrees of margin** at 1 and 5 uA, with its crossover at 5 to 8 MHz near the pole at MB's drain. Fix: a 1 pF MIM capacitor on the cascode gate, giving 78 to 83 degrees.

**Control amplifier gain was 37 dB**, because the lvt input pair reached only gm/ID 10 to 12 at W/L 12. Fix: W/L 48 at the same area and a 6.5 MOhm res_high_po load to an MA-replica diode, giving 41 dB with the output pole near 3.6 kHz.

**Control amplifier flicker noise was 4.9 uV/sqrt(Hz) at 1 Hz,** seven times the input pair's, from the NMOS folding sinks. Fix: stacks of two L = 20 um devices (the models bin L up to 20 um) with a higher cascode bias; 1.2 uV/sqrt(Hz) now.

**Control amplifier balance point at 0.51 V** instead of the 0.45 V centre of the gate's range, from unequal V_SD across the load mirror. Fix: the MA-replica diode was resized.

## WE driver

**Phase margin of 25 degrees** with 4 pF Miller compensation and 10 kOhm. Fix: cascode compensation into the input cascode's source, which removes the right-half-plane zero; 86 to 107 degrees now.

**Output impedance of 58 Ohm at 2.5 kHz,** because a simple first stage reaches a gain of only about 100 in this kit. Fix: lvt cascodes, long loads and cascode compensation; 8.3 Ohm at tt.

**Output impedance of 144 Ohm at ff_hot,** where the pass device's VSG of 0.37 V put the PMOS load in triode. Fix: a narrower pass device, wider loads and a lower cascode bias; 16.3 Ohm, still above the 13 Ohm target.

## Readout

**TIA phase margin of 38 degrees at code 0** with a 7.2 pF Miller capacitor, as the 380 kHz crossover sat near the summing-node pole (about 5 pF through about 75 kOhm). Fix: 21.6 pF, crossover near 140 kHz, worst margin 65 degrees.

**VCM offset of -0.9 mV.** The sink device had four times the load diode's W/L at twice its current. Fix: half that W/L and L = 8 um in the pair and loads; -0.06 mV now.

**T-network 2.2 % high.** The first resistor lengths used the 317 Ohm/sq of the per-device model file, not the sheet resistance of the models that the benches load. Fix: lengths refitted as R = 299.5 + 324.8 (L + 0.247) Ohm for W = 1 um, and the fixed shunt branch set by simulation.

**Input pair of L = 25 um would not simulate** ("could not find a valid modelname"): the models cover L up to 20.2 um. Fix: 50/20 um.

## Bias and comparator

**Comparator kickback left about 5 mV of offset with equal input capacitors alone.** The tap recovers through 0.6 MOhm x 4 pF (2.4 us) and TREF through 10 kOhm (40 ns), so the tap kept about half of each 8 mV kick as a shift that TREF did not have. Fix: a matched 0.6 MOhm res_high_po network in series with the inverting input inside the comparator, so that both inputs recover alike.

**Comparator idle leakage of about 1 uA at ff_hot** through an lvt tail switch and lvt logic. Fix: standard pfet_01v8 for the tail switch and logic; 112 nA at ff_hot now.

**Trip band that depended on the previous decision** (0.38 to 0.47 mV at ff_hot), from residue left between the latch nodes through reset. Fix: equalizers across both internal node pairs, stronger reset and a 32 um2 input pair; 0.1 mV.

**Start-up pull-up would not release:** one pfet of W/L 0.42/20 out-pulled the W = 1 um sense device at 1.8 V, so the injector kept adding current. Fix: a W = 4 um sense device and three pull-up devices in series.

## Macro

**Operating point landed in a false state at tt, 0 C, 1.62 V** (WE at 0.8 V, 0.28 mA through Rc), because the failed op fell back to ngspice's transient op, which left the 1 nF and 1 uF cell capacitors carrying current. Fix: the benches give .nodeset values for WE, RE, CE, VCM, OUT, the summing node and the gate.

**Operating point does not converge at ss_cold above about 0.9 uA of sensor current,** or once the MSB branch turns on. Newton fails from every start tried (nodesets of the reference buffer's nodes, continuation in Rw and in the MSB gate, other tolerances, pivoting and gmin), and the transient fallback lands in a state with VCM at 0.46 V and the summing node at 10 mV. With an ideal 0.8 V at VCM the same macro converges, so the reference buffer is in the cause. Holding VCM to 0.8 V through a conductance that a DC sweep takes from 1 mS down to zero finds the working point all the way to 2 uS (VCM 0.8007 V, under 2 nA in the hold), and Newton then fails at scattered steps below that, so the working point exists and the failure is one of convergence. A 3 ms power-up transient at ss_cold, code 63 and Rw 100 kOhm reached VCM 0.80 V (powerup bench), so the working state exists. Not fixed yet: potential_error is open at ss_cold (readout_cv and the transimpedance's 5 uA reading converge there since the control-amplifier change of review F3: 0.57 %FS and 100.06 kOhm, 2026-12-24 schematic runs, but the cause is not mended). Since review F5 the core benches (copy, copy_mc, offset_mc, rgc_loop, loop) take VCM from the reference buffer again, and there the op fails at ss_cold at 50, 79, 126, 199 and 500 nA and 5 uA (copy), at 50 nA and 5 uA (rgc_loop) and at Rw 100 kOhm (loop). A DC sweep of the forced current from zero reaches the working state at 5 uA at tt, ss_cold and ff_hot (copy error 0.06, -0.02 and 0.02 %), so the state exists and the failure is one of convergence. Which starts converge is fragile: with the reference buffer's nodesets of macro.inc the copy bench failed at tt at 5 uA, and with nodesets on re, ce and the gate as well its trim-mode op at tt landed in a false state (trim_vs_op_pct 7.6 %). benches/core.inc and loop.sp now set only the regulated cascode's x (0.5 V) and cg (1.1 V), with which every op at tt and ff_hot converges. At ss_cold, Rw 100 kOhm the loop bench's fallback state (RE at 1.0 V, near WE) read a passing 134 degrees; loop.sp now checks that RE is within 10 mV of VSET and prints no pm_deg otherwise, so control_pm stays open there instead of passing on a false state. copy_error, rgc_pm and control_pm stand in signoff/pending at ss_cold.

**Transimpedance in use moves by 4.6 % over 0 to 70 C** after a trim at 27 C and 1.8 V (98.0 to 102.6 kOhm), from res_high_po's temperature coefficient, which the ladder and T-network share. The plan's budget had no drift line. Not fixed yet: a resistor of opposite coefficient in the T-network, or a trim at the temperature of use, is needed.

**vcm_loop reads the loop gain from the closed loop,** T = v(fb)/(v(tref) - v(fb)), because the buffer's loop closes inside the cell. Against a copy of the cell with the loop really broken at the amplifier's gate it read 2.3 degrees low at tt (62.7 to 70.7 against 65.0 to 73.0), so the printed margin errs on the safe side.

## Control amplifier

**Control amplifier's gain collapsed at low current when hot (review F3).** At ff_hot and 50 nA MA's gate sat at 0.287 V, below the folded-cascode output's floor of about 0.35 V (sink stack's saturation voltage, 0.09 V of slack at the fold node and MC2's own), so MC2 went into triode (VDS less Vdsat -0.106 V), the gain fell to 28 and the potential error reached 2.68 mV. Fix: MA and MB at W/L 2 (24/12 in 8 fingers, Vdsat 0.126 V at 5 uA at ss_cold against the 0.15 V bound), which lifts the gate by about 0.1 V (0.382 V at ff_hot, 50 nA); sinks twice as wide (40/40 stacks) for a lower saturation voltage, and the cascode bias lowered (MNC 1.1/20) so the fold nodes sit 0.08 V above the sinks' saturation at every corner; MC2 keeps 0.049 V at ff_hot, 50 nA and the gain is 205 to 230 there (margins bench). Potential error 0.77 mV at ff_hot, 50 nA.

**Control amplifier's noise share of 55 to 59 pA against its 35 pA line.** The folding sinks gave 47 pA and the input pair 31 pA. Widening the sinks alone barely moves their flicker noise in these models; what divides their share is the pair's gm. Fix: 4 uA tail with the sinks kept at 2.5 uA (cascode branch 0.5 uA) and a 600 um2 pair (W = 240 um); the share is 36.6 and 35.4 pA at 27 and 70 C, the total 77.1 and 75.8 pA. The mirror's share rose from 43 to 46 pA with MA and MB at half their area.
