# First sizing

The first sizing of the line driver is written by the sizing tool from the architecture's targets and the tool's gm/ID tables. `python3 -m geometrysizer design` writes `design/sizes.json`, and `python3 -m geometrysizer netlist` writes the netlists of amp_core, gain_network, line_driver, input_pairs and feedback_array from it. The topology is the first cut's, with the changes listed below. Every figure names the run that made it.

## Sizes and the equations behind them

The table is the printout of `python3 -m geometrysizer design` (2026-12-22, with the tables of `make tables`, on the tool that writes `mult` beside `m`). Currents are at tt and 1.2 V. `make design-check` writes the same sizes file again, and sign-off compares the two.

| Quantity | Value | Equation | Operating point or input |
|---|---|---|---|
| beta_diode W | 40.16 um | W = I_b / (ID/W), weak inversion so the branch fits 1.08 V | nfet L 2 um, gm/ID 20, tt |
| beta_res | 6085 Ohm | R = (VGS(I_b, W) - VGS(I_b, 4W)) / I_b | VGS 0.485 and 0.424 V, tt |
| PMOS bias unit W | 53.59 um | W = 0.69 I_b / (ID/W at VSG), so the diode needs no more than VSG at sf_cold | pfet L 2 um, VSG 0.78 V, sf_cold |
| start_sense W | 20.08 um | W = beta_diode W / 2, so at vb_n it sinks about I_b / 2, far more than the pull-up of W 0.42 um and L 20 um | nfet L 2 um, tt |
| NMOS source unit W | 10.43 um | W = I_b / (ID/W), L 2 um keeps the mirror error from unequal VDS near 2 % | nfet L 2 um, gm/ID 14, tt |
| tail current | 5e-05 A | tail = round(I_pair / I_b) units | |
| gain-13 pair W | 120 um | W = I_pair / (ID/W), rounded to an even count of 5 um fingers | native L 0.9 um, gm/ID 20, VSB 0.4 V, tt; the gain-4 pair is the same |
| fold W | 640.7 um | W = (I_pair + I_cascode) / (ID/W) | pfet L 2 um, gm/ID 12, VSD 0.2 V, tt |
| pcas W | 538.4 um | W = I_cascode / (ID/W) | pfet L 2 um, gm/ID 14, tt |
| ncas W | 12.65 um | W = I_cascode / (ID/W) | nfet L 0.5 um, gm/ID 14, tt |
| fold_pull W | 42.45 um | W = W_diode ID/W(VDS = VGS) / ID/W(VDS = 0.2 V) | nfet L 2 um, VGS 0.485 V, tt |
| pcas_res | 2e+04 Ohm | R = V_SD(fold) / I_b | V_SD(fold) 0.2 V |
| ncas_res | 2e+04 Ohm | R = V_DS(sink) / I_b | V_DS(sink) 0.2 V |
| nout W | 89.4 um | W = I_out / (ID/W), moderate inversion keeps o1 low at 1.08 V | nfet L 0.35 um, gm/ID 16, VGS 0.612 V, tt |
| pout W | 184.6 um | W = I_out / (ID/W) | pfet L 0.35 um, gm/ID 10, tt |
| class-AB mirror ratio | 17.5 | N = I_out / (2 I_b), the class-AB bias device is two NMOS units | |
| output stage gain | 4.429 V/V | A2 = (gm_n + gm_p Cab / (Cab + C_gs,p)) R_L, Cab drives the PMOS above 1/(2 pi Rab Cab) | R_L 500 Ohm a side, divider 0.93 |
| steering gain K | 2 | K = 2 x 0.4 I_cascode / I_cm, from the steering range, and G_cm = K gm / 2 | native W 10 um, L 0.9 um, gm 0.166 mS at 10 uA |
| cm_cascode W | 10.87 um | W = (I_cm / 2) / (ID/W) | pfet L 0.35 um, gm/ID 12, tt |
| common-mode output pole | 5.957e+08 Hz | f = gm Cc / (2 pi (C_o1 C_L + Cc (C_o1 + C_L))), gm = gm_n + gm_p Cab / (Cab + C_gs,p) | C_o1 265 fF from the output devices, C_L 1 pF |
| Cc | 2.409e-13 F | Cc = G_cm / (2 pi f_cm) - C_par, so Cc follows the common-mode loop, the loop with the least margin | G_cm 0.166 mS, f_cm 60.0 MHz, C_par 200 fF |
| Rz | 3171 Ohm | Rz = 1 / (gm_n + gm_p) + 1 / (2 pi Cc 6 f_c4), the Miller zero at six times the gain-4 crossover | f_c4 36 MHz |
| deg4 | 1261 Ohm | R = 2 (gm / Gm - 1) / gm, from Gm = gm / (1 + gm R/2) = 2 pi GBW C_eff (1 + A2) / A2, at least the shortest body | gm 0.995 mS, Gm wanted 0.611 mS, C_eff 441 fF |
| GBW4 | 1.8e+08 Hz | GBW = Gm A2 / ((1 + A2) 2 pi C_eff) | target 180 MHz |
| cdeg4 | 2.504e-12 F | C = 1 / (2 pi R 1.4 f_c), the zero at 1.4 times the crossover, at most 4 pF | f_c 36.0 MHz |
| deg13 | 101.6 Ohm | R = 2 (gm / Gm - 1) / gm, from Gm = gm / (1 + gm R/2) = 2 pi GBW C_eff (1 + A2) / A2, at least the shortest body | gm 0.995 mS, Gm wanted 2.038 mS, C_eff 441 fF |
| GBW13 | 2.788e+08 Hz | GBW = Gm A2 / ((1 + A2) 2 pi C_eff) | target 600 MHz |
| cdeg13 | 4e-12 F | C = 1 / (2 pi R 1.4 f_c), the zero at 1.4 times the crossover, at most 4 pF | f_c 19.9 MHz |
| tail W | 53.02 um | W = n W_unit ID/W(VDS = VGS) / ID/W(VDS = 0.42 V) | nfet L 2 um, VGS 0.566 V, tt |
| tail arrangement | 0.1143 | common tails: the tail term R4/2 sigma(dI) = 0.42 mV adds 11.4% to the pair's 0.86 mV; a common tail drops 32 mV | 40 mismatch samples at tt, sigma(dI) 0.674 uA |
| sink | 3 I_b | I_sink = I_cascode - K I_cm / 2, the rest of the NMOS current is steered | steered 20.0 uA at balance |
| steering W | 6.005 um | W = K W_diode ID/W(VDS = VGS) / ID/W(VDS = 0.2 V) | nfet L 0.5 um, gm/ID 14, K 2.00, tt |
| Rf13 units | 54 | the even count that keeps the gain nearest 22.31 dB at 55 dB and 50 dB open-loop gain | 22.39 and 22.22 dB |
| open-loop gain, DC | 60.44 dB | A0 = gm13 (R_up || R_down) gm_n (R_L || r_o,n), R_up = gm/gds(pcas) / (gds_fold + gds_pair), R_down = gm/gds(ncas) / (gds_sink + gds_steer) | R_up 485 kOhm, R_down 2048 kOhm, second stage 2.68 V/V, tt, target 55 dB |
| offset rule at sf_cold | 5.392e-05 A | spare = 0.69 I_out - (3 sigma_pair (1 + Rf13 / Rin) / 1 kOhm + 150 uA), counting the pair's own mismatch only | 3-sigma output offset 37.6 mV in gain 13.04, 188 uA needed, 242 uA by the bias factor |
| o1 window at sf_cold, 1.08 V | 0.2719 V | o1 = VGS,nout; spare above = VDD - V_R - VDS,sat(pcas) - o1, below = o1 - V_R - VDS,sat(ncas) | o1 0.587 V, spare above 0.272 V and below 0.345 V |
| bias branch at sf_cold, 1.08 | V       0.21 6 V | spare = VDD - VSG(PMOS diode) - VDS,sat(beta_wide) - V_R, V_R about 50 mV | VSG 0.78 V, VDS,sat 0.035 V |

The bias current is 10 uA by design. An operating-point run of the generated netlist at tt, made outside the benches, reads 8.9 uA from the beta multiplier and 357 uA a side in the output stage (191 uA at sf_cold and 726 uA at fs_hot).

Where the first sizing departs from the targets of the geometrysizer architecture (section Targets), the reason is given here:

| Target | Architecture | First sizing | Reason |
|---|---|---|---|
| GBW, gain 4 | 250 MHz | 180 MHz | With 180 MHz the gain-4 loop keeps 45.4 deg at fs, 125 C, 1.32 V, and the bandwidth at sf, -40 C, 1.08 V is 29.79 MHz, under its row. Before the steered tail they were 45.9 deg and 29.76 MHz, and without junction areas 47.6 deg and 30.8 MHz. A higher GBW loses the margin, a lower one the bandwidth, so the spread between these two settings has to shrink. |
| GBW, gain 13.04 | 600 MHz | 279 MHz by the equation | At 50 uA the native pair reaches about 1 mS, and 600 MHz would need 2 mS. bw_g13 keeps 2.06 MHz to spare at every setting. |
| common-mode crossover | 4.4 dB below the first cut's | 60 MHz, 2.4 dB below the first cut's 79 MHz | The short steering mirror (L 0.5 um) puts the common-mode loop's second pole far above the first cut's. |
| Cc | set by the differential loop | set by the common-mode loop | Once the capacitance at o1 beside Cc is counted, the common-mode loop has the least margin. |
| tail arrangement | chosen by a stated figure | common tail | The 40-sample mismatch run gives a split-tail term of 0.42 mV against the pair's own 0.86 mV, which adds 11.4 percent to the pair's offset, past the tool's bound of 10 percent. The common tail costs 32 mV at the gain-4 sources. Before `mult` was written beside `m`, the same run read 0.95 mV. |
| degeneration | res_high_po units | res_high_po_5p73 bodies | Half of the gain-13.04 resistor a side is shorter than the narrow model's shortest body, and with two shortest narrow bodies bw_g13 fell to 9.81 MHz at sf, -40 C, 1.08 V. |

Two constants of the equations come from AC runs of a Middlebrook voltage injection at the amplifier inputs and at cms, made outside the project's benches before the loop bench existed. They are the first cut's common-mode crossover at Cc 0.15 pF (78.3 and 80.0 MHz in the two gains) and the capacitance at o1 beside Cc (0.2 pF, missing from the tables because their cgd and cdd hold only the intrinsic charges). The design review of this sizing found that the voltage injection reads the margin 4 to 6 deg high, so both constants are rough.

The phase margins come from the loop bench, a Tian probe of two injections at the core outputs between amp_core and gain_network. The crossing study below gives them at every setting. The design review's probe, run earlier outside the project's benches on the netlists without junction areas, read the same margins as the loop bench on those netlists to 0.1 deg at tt and fs_hot, and also 49.9 deg in gain 4 at ff, 125 C, 1.2 V and 48.4 deg at ff, 125 C, 1.32 V, two settings that the study does not run.

## Changes against the first cut

Each change below was found on a run of the tool's netlist, and the run showed its effect.

| Change | Reason |
|---|---|
| The start-up device pulls vb_p towards ground instead of joining vb_p to vb_n | Joining them needs a PMOS and an NMOS gate voltage in series, which sf at -40 C and 1.08 V does not have. The first cut stayed off there. |
| The NMOS pulls of the fold and PMOS cascode bias lines are cascoded | Their drains followed the fold bias voltage, which made the fold current 3 to 8 percent high against the sinks and pulled the output common mode off by up to 90 mV. |
| Tails, sinks and the class-AB bias devices are 2 um long at gm/ID 14 | At fs_hot the first cut's tails ran in triode and drew 16 percent less than their mirror. |
| The common-mode sense device works into a folded node near vdd, through a short PMOS cascode | With its drain on the steering diode, the native pair, which conducts at zero VGS, held the block with its outputs at vdd at sf_cold and at 1.32 V. |
| The feedback switches are 0.9 um long | At L 0.5 um the off switch (VGS = -VDD/2) leaked enough at 125 C and 1.08 V to take 1.9 dB off gain 13.04. |
| Rin is four units of 0.5 kOhm and Rf13 54 units | The finer unit lets the trim centre gain 13.04 between the open-loop gains of 55 and 50 dB. |
| Rz is 3.2 kOhm, the Miller zero at six times the gain-4 crossover | With the shortest body (0.4 kOhm) the Tian probe read 44.8 deg in gain 4 at fs_hot, under the 45 deg row. |
| Rab is 250 kOhm | With 500 kOhm the supply current took 11 to 12 us after the ramp to settle within 2 percent at sf_cold. |
| The tail select devices were made 80 um (NMOS) and 160 um (PMOS) wide, before the steered tail replaced them | At 1 and 2 um the gate passed vb_tail to the tail below threshold at -40 C and 1.08 V, and the operating point needed source stepping there (section Operating point). |
| One tail serves both pairs, its gate held at vb_tail through an always-on device, and a native pass device steers it to the selected pair's sources (section Gain change) | The tail select gates charged the new tail's gate from vb_tail at a gain change, and both outputs fell to ground for about 130 ns. |
| Every kit transistor carries the kit symbols' junction areas and perimeters, and `mult` beside `m` | The kit's subcircuits take zero junction area unless told, and draw one mismatch value per instance scaled by `mult`, so an `m=N` without `mult` varied as one finger. |

## Operating point

ngspice (version 45, SPARSE 1.3, with the runner's one thread and `ngbehavior=hsa`) never finds the operating point of line_driver by a direct Newton solve from its own starting guess. The last iterate has o1 near 0 V, the output NMOS devices off and the outputs near vdd. Every operating point is therefore reached by gmin stepping. A nodeset on o1p and o1n, or on the outputs, lets the direct solve converge, but the benches do not need it.

With the first select devices (1 um NMOS and 2 um PMOS) gmin stepping stalled in gain 4 at ss, sf and ff at -40 C and 1.08 V and at ss, 27 C, 1.08 V, and source stepping found the point. The stall is on g4, the gate of the active tail. g4 carries no DC current and takes vb_tail through the transmission gate select4_n and select4_p. At the cold corners and 1.08 V vb_tail (0.53 to 0.58 V) lies below the threshold of both devices, so the gate conducts only 2.1 uS at ss and 3.1 uS at sf, -40 C, 1.08 V, against 48 uS at tt. Under the gmin load g4 sagged about 33 mV below vb_tail, the gain-4 tail current fell and the common-mode loop ran out of steering range, with o1 at 0.91 V and the outputs near 13 mV. No node lacked a DC path, gate_n had its path through Rab to ref_n and sat at its working value, and the start-up ramps reached the same working point, so the circuit has one state. "singular matrix" did not appear in ngspice 45 at either corner, on these netlists or on those before the junction areas were written. These figures come from scratch decks of the netlists in `cells/`, with a 10 MOhm probe on each internal node of amp_core and `.option rshunt` only as diagnosis.

The select devices were then made 16 fingers of 5 um (NMOS) and 32 fingers of 5 um (PMOS) at L 0.35 um in both gains. On those netlists the deck of `tests/test_operating_point.py` (line_driver with its load and the inputs at VDD/2) reaches the operating point by gmin stepping alone in both gains at tt at 1.2 V, at tt, ss, sf, ff and fs at -40 C and 1.08 V, at ss and tt at 27 C and 1.08 V, at ss and sf at -40 C and 1.2 V, at ff, 125 C, 1.32 V and at fs, 125 C, 1.08 V. On 20 mismatch samples (seeds 1 to 20, one process) at tt, 1.08 V and at ss, -40 C, 1.08 V none needed source stepping, where the first select devices needed it on 8 and 17 of 20. `tests/test_operating_point.py` fails on a singular matrix, a failed gmin stepping or a source stepping at ss and sf, -40 C, 1.08 V in both gains, and it fails both gain-4 cases on the first select devices.

The steered tail (section Gain change) removed the select devices, and with the tail's gate tied straight to vb_tail dynamic gmin stepping failed again at ss and sf, -40 C, 1.08 V in both gains. Source stepping found the working point in the operating-point deck, but in the loop deck at ss, -40 C, 1.08 V it found a point with beta_source run away and the outputs 195 mV above VDD/2, and the crossing study failed there. Scratch decks with an ideal 100 Ohm pass device, with a 10 MOhm pull-up on the idle pair's sources or with a gate-capacitor device on vb_tail still failed, and the same netlists with the old select devices added back, driving nothing, passed. The tail's gate therefore takes vb_tail through an always-on NMOS (tail_filter, 16 fingers of 5 um at L 0.35 um, as wide as the old select gate), and `tests/test_operating_point.py` passes again in all four cases.

A false operating point is possible where a bench changes gain between two operating points. With the first select devices the closed bench at ss, -40 C, 1.08 V converged in gain 13.04 to a point with beta_source at 4.1e5 V, 22 uA of supply current and the outputs at 0.735 V. The kit's xhigh_po body resistance turns negative above about 31 V across beta_res, and at that voltage the node's relative tolerance is about 400 V, so ngspice accepts the point. The post scripts refuse any output common mode more than 100 mV from VDD/2, so such a point fails the bench instead of giving figures.

## Start-up

The startup bench (Benches, section Start-up) judges the row startup at the five corners, and the crossing study runs it at ss and sf, -40 C, 1.08 V as well. Its figures are given there and in the section Corners and crossings below. The rest of this section comes from runs on the netlists before the steered tail.

`tests/test_first_sizing.py` ramps vdd from 0 V to 1.08 V in 1 us with every node at 0 V, at ss, sf and fs at -40 C in both gains. At 11 us vb_n lies within 1 mV of its operating point, the output common mode within 27 mV of VDD/2 and the supply current within 0.13 percent of its operating point in each of the six runs (the test's bound is 2 percent). A copy whose start-up device is held off stays at 5 uA, so the ramp does catch a dead start-up. The ramp is integrated with Gear and a maximum step of 20 ns. With the trapezoidal rule the supply current rang by about 2.5 percent around its working point after the end of the ramp while the outputs stayed within 5 uV, so a single point of it missed the 2 percent bound at ss and sf on these netlists. A run to 30 us with Gear at ss, -40 C, 1.08 V ends on the operating point's current to 0.01 percent.

The design review's settling script, run again on the netlists before the junction areas and the wider select devices, puts the supply current within 2 percent of its working point 2.4 to 6.4 us after the end of the ramp at the five corners (the longest at sf_cold), 6.5 us at ss, -40 C, 1.08 V and 9.3 us at sf, -40 C, 1.08 V. The output common mode settles within 10 mV in 1.1 us at the corners and 2.6 us at -40 C and 1.08 V.

## Gain change

The first sizing selected a pair by switching the gate of its tail. A transmission gate joined the selected tail's gate (g4 or g13) to vb_tail, and an NMOS held the other gate at ground. vb_tail is fed by one 10 uA branch and also biases the class-AB bias devices of both output halves and the common-mode amplifier's tail. At a gain change the new tail's gate, about 1.7 pF, took its charge from vb_tail. On the gain_change bench at tt (Benches, section Gain change), on the netlists of commit 20d2673, both outputs fell to ground, 612.2 and 610.2 mV from the run held in the new gain, and the output settled within 2 percent of the new sine after 136 and 142 ns. A scratch run with the same drive showed vb_tail falling from 0.55 to 0.34 V and the supply current from 1.02 to 0.23 mA.

The mend keeps one tail biased at all times and makes the selection at the pairs' sources:

| Device | Size | Connections |
|---|---|---|
| tail | 10 fingers of 10.6 um, L 2 um | drain tail_drain, gate tail_gate, source vss |
| pass4, pass13 | native, 2 fingers of 20 um, L 0.5 um | from tail_drain to t4 and t13, gates select4 and select13 |
| select4_pa to select13_nb | 2 um, L 0.35 um | select4 = NAND(gain_hi, select13), select13 = NAND(gain_lo, select4) |
| tail_filter | 16 fingers of 5 um, L 0.35 um, gate at vdd | from vb_tail to tail_gate, the tail's gate (section Operating point) |

With split tails each side has its own tail and pass devices. `geometrysizer/topology.py` and `geometrysizer/design.py` write the change, and `make design` and `make cells` the sizes file and the netlists.

One tail carries both pairs, so the current that the old pair gives up at a change is taken by the new pair. The only shortfall is the charge that moves the new pair's sources from where the idle pair rests (0.80 V at tt) to the working point (0.49 V), about 0.3 pC. The tail's gate and source never move, so vb_tail held to within 1 mV at a change at tt, where it had fallen by 210 mV (a scratch run of the bench's drive, before tail_filter was added). The two NAND gates turn the new pass device on before the old one turns off. With both off, the tail's drain would fall to ground and kick vb_tail through the tail's gate-drain capacitance. The pass devices are native because an LVT device with its source near 0.45 V would be left little gate drive at sf, -40 C, 1.08 V.

Two other mends were simulated at tt on netlists edited by hand, with the drive and timing of the gain_change bench, and dropped:

- each pair's tail with its gate on vb_tail and an NMOS switch in its source gave 224 and 276 mV. The idle tail's source floats to about 0.43 V, and pulling it to ground kicked vb_tail down by 75 mV through the tail's gate-source capacitance.
- both tails always on, each steered between its pair and vdd, gave 87 and 105 mV and costs 100 uA. Overlapping the two tails' steering made it worse, because while both dumps conduct both pairs are off.

A tail bias line of its own for each pair was not simulated. Its new tail would start on the charge of its own 10 uA line, about 100 ns for 1.7 pF, and for that time the fold nodes would lose the pair current of 50 uA a side, more than the common-mode loop steers (20 uA a side at balance).

| Cost | Switched tail gates | Steered tail |
|---|---|---|
| supply current in gain 13.04, tt and fs_hot (supply bench) | 1.020 and 1.960 mA | 1.021 and 1.965 mA |
| gate area of the tails, pass, select and filter devices | 593 um2 | 286 um2 |
| drop across the pass device, sf_cold, tt and fs_hot | none | 2.5, 5.4 and 12.6 mV of the tail's VDS |
| pm_g4 at fs_hot (loop bench) | 48.16 deg | 47.41 deg |
| operating point at ss and sf, -40 C, 1.08 V | gmin stepping | gmin stepping, with tail_filter (section Operating point) |

The gate area counts the two tails (106 by 2 um each), the select transmission gates (80 and 160 um by 0.35 um in each gain) and the two off devices, against the one tail, the two pass devices (40 by 0.5 um each), the eight NAND devices and tail_filter (80 by 0.35 um). The gain-select inverter stays. The idle pass device leaks 0.35 uA at fs_hot, so the idle pair's sources rest at 0.74 V there and its input capacitance costs pm_g4 0.75 deg. On the netlists before tail_filter, with the pass devices 0.9 um long (three fingers), the idle pair rested at 0.92 V and pm_g4 read 48.23 deg at fs_hot, but the slower select edges gave 91 and 94 mV of excursion there, and one operating point at sf_cold logged a singular matrix, so the length stays at 0.5 um.

`make gain-change JOBS=1` at commit fb5d151 gives, on the schematic:

| Corner | cm_excursion_mv, to gain 13.04 and back to gain 4 | settle_us, to gain 13.04 and back to gain 4 |
|---|---|---|
| tt | 51.6 and 62.9 | 0.009 and 0.013 |
| sf_cold | 44.8 and 31.5 | 0.019 and 0.021 |
| fs_hot | 54.0 and 68.0 | 0.007 and 0.016 |

The same bench at four settings of the range that the target does not name, run through `geometrysizer.benches.run` on the same netlists, stays inside it as well: 47.5 and 37.5 mV with 27 and 26 ns at sf, -40 C, 1.08 V, 50.3 and 46.3 mV with 25 and 26 ns at ss, -40 C, 1.08 V, 40.6 and 47.5 mV with 7 and 17 ns at ff, 125 C, 1.08 V, and 62.4 and 74.3 mV with 5 and 17 ns at fs, 125 C, 1.32 V (passives as in the crossing study).

`signoff run signoff/line_driver.toml --only spec,faults -v -j 2` at the same commit judges every row at the five corners on the schematic with the steered tail. The least values are in the section Corners and crossings below, which the crossing study gives again on these netlists.

## Corners and crossings

The run below is at commit fb5d151, with the steered tail. The rest of this section is written by `geometrysizer crossings` and was made by `geometrysizer crossings design/sizes.json --jobs 2 --runs build/runs/crossings --report build/crossings.md` on 2026-12-22.

Each figure is judged against its row of the limits file, and the output common mode
against the design target of VDD/2 within 50 mV. A value marked (miss) is past
its limit or target. Where a gain gives its own value, gain 4 comes first. A bench that did
not give its figures is shown as failed, with its message in the verdict. The startup bench
runs only at tt, ss_hot, ff_cold, sf_cold, fs_hot, ss_cold_1v08, sf_cold_1v08.

| Setting | Process, supply, temperature, passives | gain_g4, 11.54 to 12.54 dB | gain_g13, 21.81 to 22.81 dB | bw_g4, at least 30 MHz | bw_g13, at least 10 MHz | idd, at most 2.5 mA | pm_g4, at least 45 deg | pm_g13, at least 45 deg | pm_cm, at least 45 deg | startup, at most 10 us | vcm_out_v, VDD/2 within 50 mV (target) | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt, 1.2 V, 27 C, nominal passives | 12.074 | 22.515 | 63.66 | 24.89 | 1.021 / 1.021 | 60.7 | 69.4 | 61.6 / 60.6 | 3.93 / 3.92 | 0.612 / 0.613 | pass |
| ss_hot | ss, 1.2 V, 125 C, res high, cap high | 12.071 | 22.486 | 51.54 | 20.01 | 1.144 / 1.143 | 64.2 | 69.8 | 67.3 / 66.4 | 4.42 / 4.42 | 0.599 / 0.600 | pass |
| ff_cold | ff, 1.2 V, -40 C, res low, cap low | 12.073 | 22.537 | 83.99 | 34.53 | 1.022 / 1.021 | 56.9 | 67.3 | 56.2 / 55.0 | 3.25 / 3.24 | 0.622 / 0.622 | pass |
| sf_cold | sf, 1.2 V, -40 C, res high, cap high | 12.006 | 22.441 | 37.34 | 14.46 | 0.586 / 0.586 | 73.1 | 77.6 | 62.1 / 61.4 | 6.37 / 6.34 | 0.619 / 0.620 | pass |
| fs_hot | fs, 1.2 V, 125 C, res low, cap low | 12.103 | 22.482 | 81.84 | 39.36 | 1.962 / 1.965 | 47.4 | 60.4 | 61.7 / 60.0 | 2.47 / 2.47 | 0.577 / 0.578 | pass |
| tt_1v08 | tt, 1.08 V, 27 C, nominal passives | 12.064 | 22.478 | 57.39 | 22.02 | 0.937 / 0.936 | 62.3 | 71.1 | 61.4 / 60.2 | not run | 0.554 / 0.555 | pass |
| ss_cold_1v08 | ss, 1.08 V, -40 C, res high, cap high | 12.007 | 22.395 | 30.65 | 12.16 | 0.535 / 0.534 | 73.8 | 79.2 | 62.2 / 61.3 | 7.37 / 7.24 | 0.564 / 0.564 | pass |
| sf_cold_1v08 | sf, 1.08 V, -40 C, res high, cap high | 11.986 | 22.388 | 29.79 (miss) | 12.06 | 0.518 / 0.518 | 74.7 | 79.6 | 61.6 / 60.8 | 6.73 / 6.68 | 0.562 / 0.562 | miss: bw_g4 |
| fs_cold_1v08 | fs, 1.08 V, -40 C, res low, cap low | 12.088 | 22.495 | 73.51 | 29.68 | 0.949 / 0.948 | 57.8 | 69.0 | 56.2 / 54.6 | not run | 0.566 / 0.566 | pass |
| sf_hot_1v08 | sf, 1.08 V, 125 C, res high, cap high | 12.036 | 22.436 | 48.08 | 18.65 | 1.048 / 1.047 | 64.9 | 70.9 | 67.6 / 66.2 | not run | 0.541 / 0.542 | pass |
| ff_hot_1v08 | ff, 1.08 V, 125 C, res low, cap low | 12.055 | 22.409 | 78.50 | 35.16 | 1.742 / 1.743 | 50.0 | 64.5 | 61.3 / 59.2 | not run | 0.536 / 0.537 | pass |
| fs_hot_1v08 | fs, 1.08 V, 125 C, res low, cap low | 11.896 | 22.045 | 73.50 | 33.46 | 1.852 / 1.854 | 54.3 | 67.3 | 64.0 / 61.6 | not run | 0.518 / 0.520 | pass |
| ff_cold_high | ff, 1.2 V, -40 C, res high, cap high | 12.035 | 22.494 | 52.07 | 18.60 | 0.765 / 0.764 | 68.7 | 73.8 | 66.3 / 65.7 | not run | 0.622 / 0.623 | pass |
| ss_hot_low | ss, 1.2 V, 125 C, res low, cap low | 12.114 | 22.512 | 76.50 | 34.18 | 1.533 / 1.533 | 52.1 | 64.7 | 57.5 / 55.9 | not run | 0.596 / 0.598 | pass |
| tt_1v32 | tt, 1.32 V, 27 C, nominal passives | 12.076 | 22.533 | 69.36 | 27.69 | 1.107 / 1.106 | 59.4 | 67.9 | 62.0 / 61.1 | not run | 0.670 / 0.671 | pass |
| ff_cold_1v32 | ff, 1.32 V, -40 C, res low, cap low | 12.074 | 22.552 | 91.62 | 38.95 | 1.122 / 1.122 | 55.0 | 65.4 | 56.5 / 55.3 | not run | 0.680 / 0.681 | pass |
| fs_hot_1v32 | fs, 1.32 V, 125 C, res low, cap low | 12.127 | 22.547 | 86.46 | 42.35 | 2.069 / 2.071 | 45.4 | 58.3 | 61.6 / 60.1 | not run | 0.636 / 0.637 | pass |
| sf_cold_1v32 | sf, 1.32 V, -40 C, res high, cap high | 12.018 | 22.475 | 45.60 | 16.96 | 0.656 / 0.656 | 71.7 | 75.9 | 62.9 / 62.2 | not run | 0.676 / 0.677 | pass |
| ss_hot_1v32 | ss, 1.32 V, 125 C, res high, cap high | 12.076 | 22.509 | 55.86 | 20.88 | 1.220 / 1.219 | 63.1 | 70.1 | 67.8 / 67.0 | not run | 0.657 / 0.659 | pass |

The worst of the five corners in each row is the one with the least margin to the nearer limit.
A failed bench is the worst of all.

| Row | Limit | Worst corner | Value | Margin |
|---|---|---|---|---|
| gain_g4 | 11.54 to 12.54 dB | fs_hot | 12.103 | 0.437 dB |
| gain_g13 | 21.81 to 22.81 dB | ff_cold | 22.537 | 0.273 dB |
| bw_g4 | at least 30 MHz | sf_cold | 37.34 | 7.34 MHz |
| bw_g13 | at least 10 MHz | sf_cold | 14.46 | 4.46 MHz |
| idd | at most 2.5 mA | fs_hot | 1.965 (gain 13.04) | 0.535 mA |
| pm_g4 | at least 45 deg | fs_hot | 47.4 | 2.4 deg |
| pm_g13 | at least 45 deg | fs_hot | 60.4 | 15.4 deg |
| pm_cm | at least 45 deg | ff_cold | 55.0 (gain 13.04) | 10.0 deg |
| startup | at most 10 us | sf_cold | 6.37 (gain 4) | 3.63 us |
| vcm_out_v | VDD/2 within 50 mV (target) | fs_hot | 0.577 (gain 4) | 0.027 V |

`signoff run signoff/line_driver.toml --only spec,faults -v -j 2` on the same netlists (commit fb5d151) gives the same worst corners and values for the gain, bw, idd, pm and startup rows on the schematic, to the printed digits.

## Corners and crossings with the drawn leaves

Every figure in the sections above is a schematic figure. The crossing study and the evaluation now draw input_pairs and feedback_array from the sizes file into the run's own folder, extract them with `signoff extract` and simulate the extracted leaves in place of their schematics. The leaves not drawn yet carry the allowance of the tool's table, 17 capacitors in each bench's header, to vss and between the named pairs of nets (ap and an, each input and its pair's drain, dp and dn, o1p and o1n, the folding nodes, the outputs and cms). Each is the extracted capacitance of a pair of input_pairs per finger times the fingers of the devices that set it, from 0.6 fF at cms to 14.2 fF between dp and dn. Every report lists the extracted capacitance of the drawn leaves and the allowance in use. The sizes are unchanged, so these are the figures of the first sizing at commit 20d2673 of the sizes file.

The tables set the schematic run (`geometrysizer crossings design/sizes.json --schematic --jobs 1 --runs build/runs/crossings_schematic --report build/crossings_schematic.md`, commit 384d98e) beside the run with the drawn leaves (`make crossings JOBS=2`, commit db8134c) at every corner and crossing. The tool code that the two runs used is the same. A value marked (miss) is past its row. The supply current and the output common mode agree between the two runs in every printed digit, so they are not repeated.

| Setting | pm_g4, schematic | pm_g4, extracted | pm_g13, schematic | pm_g13, extracted | pm_cm gain 4, schematic | pm_cm gain 4, extracted | pm_cm gain 13.04, schematic | pm_cm gain 13.04, extracted |
|---|---|---|---|---|---|---|---|---|
| tt | 60.90 | 57.09 | 69.47 | 66.22 | 61.76 | 54.12 | 60.58 | 54.67 |
| ss_hot | 64.55 | 60.94 | 69.94 | 67.00 | 67.37 | 60.12 | 66.36 | 60.56 |
| ff_cold | 56.91 | 52.66 | 67.31 | 63.63 | 56.40 | 48.33 | 54.95 | 48.89 |
| sf_cold | 73.10 | 69.39 | 77.58 | 74.77 | 62.76 | 56.27 | 61.61 | 56.09 |
| fs_hot | 48.16 | 44.63 (miss) | 60.60 | 57.18 | 61.16 | 52.51 | 59.75 | 53.11 |
| tt_1v08 | 62.61 | 59.03 | 71.25 | 68.24 | 61.40 | 53.87 | 60.15 | 54.11 |
| ss_cold_1v08 | 73.79 | 70.51 | 79.18 | 76.73 | 62.70 | 56.15 | 61.59 | 55.79 |
| sf_cold_1v08 | 74.71 | 71.40 | 79.63 | 77.16 | 62.19 | 55.89 | 60.98 | 55.30 |
| fs_cold_1v08 | 57.83 | 53.99 | 69.00 | 65.74 | 56.09 | 47.86 | 54.67 | 48.24 |
| sf_hot_1v08 | 65.03 | 61.95 | 70.60 | 67.85 | 67.58 | 60.50 | 66.18 | 60.40 |
| ff_hot_1v08 | 51.15 | 47.47 | 64.48 | 61.20 | 60.42 | 52.30 | 58.97 | 52.60 |
| fs_hot_1v08 | 55.48 | 52.44 | 67.53 | 64.68 | 63.00 | 54.82 | 61.33 | 54.44 |
| ff_cold_high | 68.68 | 64.62 | 73.84 | 70.61 | 66.74 | 59.80 | 65.78 | 60.14 |
| ss_hot_low | 52.59 | 48.87 | 64.85 | 61.51 | 57.27 | 48.92 | 55.72 | 49.44 |
| tt_1v32 | 59.43 | 55.45 | 67.96 | 64.48 | 62.15 | 54.44 | 61.01 | 55.23 |
| ff_cold_1v32 | 55.00 | 50.56 | 65.41 | 61.43 | 56.63 | 48.51 | 55.23 | 49.39 |
| fs_hot_1v32 | 45.88 | 42.21 (miss) | 58.41 | 54.76 | 61.21 | 52.45 | 59.89 | 53.39 |
| sf_cold_1v32 | 71.73 | 67.68 | 75.85 | 72.71 | 63.48 | 56.83 | 62.36 | 56.99 |
| ss_hot_1v32 | 63.33 | 59.61 | 70.15 | 67.00 | 67.85 | 60.51 | 66.95 | 61.32 |

| Setting | bw_g4, schematic | bw_g4, extracted | bw_g13, schematic | bw_g13, extracted | gain_g4, schematic | gain_g4, extracted | gain_g13, schematic | gain_g13, extracted |
|---|---|---|---|---|---|---|---|---|
| tt | 63.73 | 59.84 | 24.87 | 25.86 | 12.074 | 12.074 | 22.515 | 22.515 |
| ss_hot | 51.47 | 48.93 | 19.95 | 20.73 | 12.071 | 12.071 | 22.486 | 22.485 |
| ff_cold | 84.04 | 77.79 | 34.54 | 35.55 | 12.073 | 12.073 | 22.537 | 22.536 |
| sf_cold | 37.35 | 38.88 | 14.47 | 15.28 | 12.006 | 12.006 | 22.441 | 22.440 |
| fs_hot | 82.20 | 75.61 | 39.27 | 38.62 | 12.103 | 12.103 | 22.482 | 22.482 |
| tt_1v08 | 57.40 | 54.54 | 21.96 | 22.96 | 12.064 | 12.064 | 22.478 | 22.478 |
| ss_cold_1v08 | 30.64 | 32.16 | 12.16 | 12.73 | 12.007 | 12.007 | 22.396 | 22.395 |
| sf_cold_1v08 | 29.76 (miss) | 31.45 | 12.06 | 12.62 | 11.986 | 11.985 | 22.388 | 22.387 |
| fs_cold_1v08 | 73.57 | 68.86 | 29.68 | 30.70 | 12.088 | 12.088 | 22.495 | 22.495 |
| sf_hot_1v08 | 46.89 | 44.79 | 18.62 | 19.32 | 12.035 | 12.035 | 22.436 | 22.436 |
| ff_hot_1v08 | 76.61 | 70.93 | 34.67 | 34.74 | 12.053 | 12.053 | 22.408 | 22.408 |
| fs_hot_1v08 | 73.08 | 67.91 | 33.18 | 33.17 | 11.893 | 11.892 | 22.045 | 22.045 |
| ff_cold_high | 52.08 | 50.62 | 18.60 | 19.75 | 12.035 | 12.035 | 22.494 | 22.494 |
| ss_hot_low | 76.66 | 71.12 | 34.07 | 34.38 | 12.114 | 12.114 | 22.512 | 22.512 |
| tt_1v32 | 69.43 | 64.59 | 27.68 | 28.60 | 12.076 | 12.076 | 22.533 | 22.533 |
| ff_cold_1v32 | 91.64 | 84.19 | 38.96 | 39.61 | 12.074 | 12.074 | 22.552 | 22.552 |
| fs_hot_1v32 | 86.89 | 79.60 | 42.34 | 41.30 | 12.127 | 12.126 | 22.547 | 22.547 |
| sf_cold_1v32 | 45.62 | 46.19 | 16.96 | 18.03 | 12.018 | 12.018 | 22.475 | 22.475 |
| ss_hot_1v32 | 55.90 | 52.55 | 20.84 | 21.75 | 12.076 | 12.076 | 22.509 | 22.509 |

The drawn leaves take 2.4 to 4.5 deg from pm_g4 and pm_g13 and 5.4 to 8.8 deg from pm_cm at every setting. pm_g4 misses at fs_hot (44.63 deg) and at fs, 125 C, 1.32 V (42.21 deg). The bandwidth of gain 4 falls by up to 8.4 percent at the fast settings and rises by up to 5.7 percent at the cold settings with high passives, so the schematic's miss at sf, -40 C, 1.08 V (29.76 MHz) reads 31.45 MHz with the drawn leaves. The cause of the rise has not been looked into.

`make evaluate` (commit 890f781) reads the same corner figures as the crossing study to the printed digits, for example pm_g4 44.63 deg at fs_hot and pm_cm 48.33 deg at ff_cold in gain 4.

### Against the review's runs

The review of the layout plan ran the loop bench with the two leaves extracted and every other cell on its schematic, without an allowance ("Design review of the plan", section Review of the layout plan and the held-out runs on the repaired netlists). The tool's run without the allowance (`geometrysizer crossings design/sizes.json --without-allowance --setting fs_hot --setting fs_hot_1v32 --setting ff_cold --jobs 1 --runs build/runs/crossings_no_allowance --report build/crossings_no_allowance.md`, commit 76f15ff) reads the same figures:

| Figure | Schematic | Review, two leaves extracted | Two leaves extracted, no allowance | Two leaves extracted, with the allowance |
|---|---|---|---|---|
| pm_g4 at fs_hot | 48.16 deg | 45.02 deg | 45.02 deg | 44.63 deg |
| pm_g4 at fs, 125 C, 1.32 V | 45.88 deg | 42.59 deg | 42.59 deg | 42.21 deg |
| pm_cm at ff_cold | 54.95 deg | 48.40 deg | 48.40 deg | 48.33 deg |

The allowance for the leaves not drawn yet takes a further 0.39 and 0.38 deg from pm_g4 and 0.07 deg from pm_cm, which is the whole difference between `make crossings` and the review's figures.

### Mismatch at the fast hot crossing

`make crossings-mismatch` runs the loop bench on 40 mismatch samples at fs, 125 C, 1.32 V with low passives, on the review's seeds (9601 to 9640), so that its figures compare with the review's.

| Run | Least pm_g4 | Mean | Sigma | Samples under 45 deg |
|---|---|---|---|---|
| review, schematic, outside the project | 44.13 deg | 45.90 deg | 0.78 deg | 3 of 40 |
| `geometrysizer crossings design/sizes.json --mismatch --schematic --jobs 1 --runs build/runs/crossings_mismatch_schematic --report build/crossings_mismatch_schematic.md`, commit 76f15ff, schematic | 44.13 deg (seed 9628) | 45.90 deg | 0.78 deg | 3 of 40 (9628, 9637, 9615) |
| `make crossings-mismatch JOBS=1`, commit 384d98e, drawn leaves extracted | 40.07 deg (seed 9615) | 42.26 deg | 1.02 deg | 40 of 40 |

The tool's run on the schematic reads the review's figures and failing seeds again. With the drawn leaves and the allowance every sample misses, by 0.12 to 4.93 deg.

### Yield estimate with the drawn leaves

`geometrysizer evaluate design/sizes.json --schematic --jobs 1 --runs build/runs/evaluate_schematic` (commit 384d98e) and `make evaluate JOBS=1` (commit 890f781, with the drawn leaves and the allowance) ran the yield bench on the tool's 40 samples at tt and 1.08 V (seeds 1001 to 1040) and the two constraints.

| Figure | Schematic | Drawn leaves extracted |
|---|---|---|
| samples passing the yield row | 40 of 40 | 40 of 40 |
| least normalised margin, the search's objective | 4.64 (gain_g13_db, upper limit) | 3.55 (pm_cm_g4_deg, lower limit) |
| pm_g4, mean and sigma | 62.55 deg, 0.77 deg | 58.97 deg, 0.89 deg |
| pm_cm in gain 4, least sample | 55.56 deg | 48.28 deg |
| bw_g4, mean | 57.38 MHz | 54.45 MHz |
| 3-sigma output offset, gain 13.04 | 90.8 mV | 78.8 mV |
| offset rule at sf_cold, output NMOS current against the need | 192.3 uA against 240.8 uA, a miss | 192.3 uA against 228.8 uA, a miss |
| pm_cm at every corner | 54.95 deg at ff_cold, gain 13.04, 3.70 sigma | 48.33 deg at ff_cold, gain 4, 1.27 sigma |

The extracted netlist lists the pair's fingers in another order than the schematic and holds its dummies too, so one seed does not draw the same values for the same devices, and the two offset figures are two estimates of one spread rather than a change. The offset rule misses in both.

## Misses and open points

The design review of this sizing ran mismatch samples and a Tian probe outside the project's benches, on netlists without `mult` and junction areas. Its findings that this sizing does not fix are open, and doc/design_review.rst lists each with its cover. Where the project has its own figure it is given here, and a figure from the review's runs says so.

- The offset rule of the geometrysizer architecture (section Headroom) fails. `geometrysizer evaluate design/sizes.json` (seeds 1001 to 1040, tt, 1.08 V) reads a 3-sigma output offset of 90.8 mV in gain 13.04 and 34.0 mV in gain 4, so the output stage needs 240.8 uA a side at sf_cold and has 192.3 uA. The tool's own rule in the table above counts only the pair and reads a spare of 54 uA. The project has no HD3 bench yet. In the review's runs, on the netlists before `mult` and junction areas, HD3 in gain 13.04 on 40 mismatch samples at sf_cold read -46.0 dBc at worst, and the same seeds on later netlists, still without `mult`, read -44.6 dBc on one sample, past the -45 dBc row.
- With the drawn leaves extracted, pm_g4 still fails at fs_hot on the present circuit (43.9 deg, Degeneration study at 4cfa359). The crossing runs with the leaves extracted were made before the steered tail: there pm_g4 missed at fs_hot (44.63 deg) and at fs, 125 C, 1.32 V (42.21 deg), where all 40 mismatch samples missed (section Corners and crossings with the drawn leaves).
- At sf, -40 C, 1.08 V the bandwidth of gain 4 is 29.79 MHz on the schematic without mismatch after the steered tail (29.76 MHz before it, crossing study above), under the 30 MHz row, and 31.45 MHz with the drawn leaves extracted. The junction areas took it from 30.82 MHz, because their capacitance now loads the amplifier's nodes. In the review's runs on netlists without junction areas, 16 of 40 mismatch samples lay under 30 MHz there. The yield row is judged at tt only, but the range requirement is not met at this setting.
- The output common mode strays under mismatch. On signoff's 40 samples of the yield bench (seeds 1 to 40, tt, 1.08 V, `signoff sim ... yield`) it lies 11 and 13 mV above VDD/2 on average with a sigma of 23 and 22 mV in the two gains, and 4 and 3 samples lie more than 50 mV from VDD/2.
- gain_g13 has a sigma of 0.073 dB on the tool's seeds (1001 to 1040) and 0.103 dB on signoff's seeds (1 to 40) from the small Rin units. Its upper limit gives the yield row's least normalised margin, 4.64 and 3.30 (Yield estimate).
- At fs, 125 C, 1.08 V gain 13.04 reads 22.045 dB nominal, 0.24 dB above its limit. In the review's runs one of 40 mismatch samples of an earlier sizing fell under it. Several first-stage devices there have less than 45 mV of saturation margin.
- The open-loop gain is estimated at 60.4 dB at tt from the table conductances and is not measured directly.
- The supply current is 1.96 mA at fs_hot, under the 2.0 mA target, and 2.07 mA at fs, 125 C, 1.32 V, which no target names.
- The tail arrangement rests on a 40-sample figure that lies 1.4 points past its 10 percent bound, so another set of seeds may choose the split tail.
