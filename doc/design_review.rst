Design review
=============

The plan was read against the specification before any design work, by reading and hand calculation. Each finding below was shown with a concrete failing case. The table gives the case, its severity, what the plan or the design now does about it, and the test or run that covers it. Cases marked open are in ``signoff/pending``. R29 to R34 and R36 to R40 concern the offset trim, and R41 to R45 the eye monitor.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - With the triode quad, I/Gm2 is about 0.8 V, so 2 fF on a 35 fF output moves the threshold by 60 to 200 mV. A bisection over plus or minus 60 mV cannot bracket it, the MIM mismatch was missing from the offset budget, and an extracted output imbalance of 0.1 fF flips a 5 mV delay trial.
     - serious
     - Output sensitivity budgeted at 60 mV/fF or less at tt, MIM mismatch in the budget, the capmodel window set to three times the model's figure with a bracket check.
     - capmodel bench (fails when not bracketed, prints the sensitivity), offset rows with the kit's MIM mismatch. Extracted imbalance is open until the bank is drawn.
   * - R2
     - M7 and M8 are saturated at the latch edge, so their threshold mismatch reaches the input multiplied by G_A/Gm2, 2.5 to 5.6. A 3/0.5 um switch alone gives 8 to 18 mV.
     - serious
     - Switches of 6 to 8 um^2 at L of at least 0.5 um, node A kept near its headroom bound, the clock buffer budgeted for the larger gates. The drawn bank's delay row later took them to 10/0.15 um (R13).
     - offset rows, and the contribution table in the offset contribution note.
   * - R3
     - pfet_01v8 for M10 and M11 needs 1.0 to 1.12 V of gate drive at ss_cold, so the outputs fall near the latch's trip point before the PMOS pair helps, and a held 0 can glitch.
     - serious
     - pfet_01v8_lvt for M10 and M11. The output that should stay high keeps 200 mV above the trip point.
     - delay bench (prints that margin at every corner), pam4 bench (counts any unexpected crossing of q).
   * - R4
     - A comparator output on the output-side NMOS of its NAND2 sees 0.8 to 1.25 fF more when that NAND is low, 12 to 60 mV of offset towards the previous decision.
     - serious
     - Each comparator output drives the vss-side NMOS of its NAND2, whose channel is inverted whatever the held state.
     - offset bench (hysteresis of the middle slice after a held 1 and a held 0), delay bench from both held states.
   * - R5
     - Equation 20 passes the output imbalance through Csum/Cgs5, which treats node A as capacitive. Node A's time constant is about 5 ps against a 50 ps slope window, so the transistors see a resistive ratio, and a small M5 makes the formula 4 to 14 times too large.
     - serious
     - M5 and M6 close to one quad device. The model adds the conductances of node A and the M5 and M7 stack to the same KCL, in a form fixed before the first comparison with transistors.
     - capmodel row at every corner, node_ranking stretch row (capnodes bench, nodes A to D at every corner).
   * - R6
     - A rule that counts any change of q inside a period as an error marks the correct fall of q_upper after a +200 then -200 mV pair as wrong.
     - serious
     - q may cross vdd/2 once, within 2.0 ns of the clock edge and in the right direction, when the decision changes, and never otherwise. A wrong late value is an error.
     - pam4 bench, and known-answer tests of the decision check on hand-made waveforms (a legal change, a glitch, a late change, a wrong late value, a wrong direction).
   * - R7
     - A reset residual on the output that fell last acts as an offset about six times its size.
     - minor
     - Reset switches sized for 6 kOhm or less at ss_cold, so the outputs settle to 0.1 mV of vdd.
     - offset bench hysteresis figure.
   * - R8
     - The CI time estimate left out the ripple search's 11 periods a trial, capnodes and the faults.
     - minor
     - The benches as built took 1005 s of wall time on 8 cores in one run of ``.ci/run`` on a fresh clone, with four corners, the extracted bank at the sizes chosen on it and the bank's own configuration. capnodes is not built yet.
     - CI wall time, printed by ``.ci/run``.
   * - R9
     - The mismatch coefficients need the kit's geometry factor, about 1.11 at 12.6/0.5 um.
     - minor
     - Device areas chosen with the factor included.
     - offset rows (the kit applies the factor in the mismatch run).
   * - R10
     - Ladder unit mismatch, mostly in the contact heads, moves the outer thresholds by 3.8 mV at 0.35 um width and 0.77 mV at 1.41 um.
     - minor
     - 1.41 um units.
     - offset rows of the upper and lower slices.
   * - R11
     - A balanced slice fed from a reference that does not ripple hardly moves under supply ripple, so the ripple row tells little about the model's supply term.
     - minor
     - The row stays as specified. The ripple bench also runs on the 30 mismatch samples at tt, and the error model takes its supply term from the worst sample there (1.25 mV of band-edge move against 0.25 mV without mismatch) beside each corner's own mismatch-free run.
     - the ripple row, the ripple_on_mismatch stretch row of ``make symbol_errors``, and the datasheet's symbol-error table.
   * - R12
     - A failed measure keeps its old value in a .control loop, and an undecided comparator leaves the latch holding an earlier decision.
     - minor
     - A trial counts only when the outputs part by vdd/2 before latch falls. Every measure is checked, and an undecided trial fails the run.
     - known-answer tests of the trial decision (a garbled and a missing input), and the checks inside the offset, ripple and delay decks.
   * - R13
     - For an 8 um^2 switch, sigma(Vt) of the pair is 1.85 mV, which is 4.6 to 10.3 mV at the input. At tt the switches alone give 7.4 mV against the 7 mV row, and about 19 um^2 a switch would be needed, which raises the clock buffer and total power to about 1.1 mW.
     - serious
     - Open again. With the 5/0.8 um quad the contribution table measured the 14/0.5 um switches at 0.63 mV per mV, 1.25 mV for the pair and 3.4% of the variance, and the case was closed on the schematic. The delay and power rows on the drawn bank took the switches to 10/0.15 um, and at the same gain (0.65 mV per mV) the pair now gives 3.66 mV, 19.8% of the variance (contribution table at those sizes). The offset rows are open with that share in them.
     - offset rows, power row, contribution table.

Second review
-------------

The first landing was run whole and bench by bench, and trials on scratch copies that never landed moved the quad, the latch devices, the hold latch and the input common mode. The rows below are what that review found. Figures in the failing case are the review's, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R14
     - Holding node A under half the smallest quad overdrive needed a 10/0.8 um quad, so G_A/Gm2 was large. M5 and M6 reached the input with 4.45 mV per mV and M7 and M8 with 2.7, and the offset rows read 13.3, 14.4 and 13.3 mV. The rule bought no accuracy, since at each threshold both branches see the same pair of gate voltages.
     - serious
     - The half-overdrive rule is withdrawn. The quad is 5/0.8 um, so node A rises towards the triode edge and M5 reaches the input with 2.2 mV per mV (contribution table at the final sizes). The triode_edge row holds node A below the smallest quad overdrive at every slice's threshold, and the threshold error and the outer thresholds' common-mode move have rows of their own.
     - the offset rows, the triode_edge row, the threshold_error and common_mode_move rows, the contribution table at the final sizes.
   * - R15
     - The resistive form of the capacitive model misses by 10.6% at ss_cold, 29.9% at ss_hot, 30.9% at tt and 52.6% at ff_hot, always high. The slope is read on the steep fall that follows the switches' kick, whose share of the decision differs by corner.
     - serious
     - Three forms, each fixed before it was compared, were tried on the extracted bank: the slope at the PMOS pair's turn-on, the charge over the window up to it, and the drive weighted by the regeneration along the whole trajectory. The last is the model. With its replicas rebuilt from the drawn fingers it misses by 17.3 to 27.0%, always low, within 25% at every corner but ff_hot, and the row stays in the pending list with those figures (design notes, Third form with the drawn fingers).
     - capmodel row at every corner, on the extracted bank.
   * - R16
     - At 5 mV overdrive the output that should stay high came within 0.14 V of the hold latch's trip point at ss_cold, and no bench measured the trip point.
     - serious
     - The delay bench finds the trip point of the hold latch's first inverter in its own deck, and the glitch_margin row holds the staying output 0.2 V above it at every corner. That inverter's pull-down is nfet_01v8_lvt, which lowers the trip point at ss_cold.
     - the glitch_margin row at every corner, the trip bench, the pam4 bench.
   * - R17
     - Drawing the bank puts every locked row on extracted netlists and adds DRC, LVS, extraction, a mismatch run of the bank and a layout fault to CI, whose time was 545 s before.
     - serious
     - The layout fault is aimed at the short delay bench, the bank's own row searches one slice, and the GDS is built once by ``make layout``.
     - the CI wall time printed by ``.ci/run``.
   * - R18
     - The waveform reader, edge and slope extractors, trial decisions and the PAM4 checker live in model/ beside the balanced-mode equations.
     - minor
     - They are in measure/, with their tests, and model/ holds the equations.
     - the known-answer tests of measure/.
   * - R19
     - The rising latch line couples through the switches' gate overlap and lifts both outputs 0.15 to 0.2 V above vdd before each decision.
     - minor
     - It is common mode and does not move the threshold. The switches are held to the area that the offset budget needs. At the present sizes the overdrive bench prints a kick of 77.1 mV at tt on the extracted bank, stated in the datasheet, and the other corners were not run.
     - the threshold_error rows, the offset rows.
   * - R20
     - Growing M5, M6, M10 and M11 at the same W/L for offset gave 2.55 ns at ss_cold, and the budget's split drew 1.31 mW.
     - serious
     - M5, M6, M10 and M11 grow in width at their lengths (17/0.5 and 14.5/0.40 um), and a recorded sweep of thirteen candidates on scratch copies chose the sizes within delay and power on the schematic. On the drawn bank a second recorded sweep shortened M5 and M6 to 0.35 um and the switches to 10/0.15 um to meet delay and power, and the offset rows stay listed with its figures.
     - the delay rows at ss_cold and ss_hot, the power row, the offset and hysteresis rows, the recorded sizing sweep.
   * - R21
     - ss, 1.62 V, 85 C with res and cap high is the slowest corner for delay (1.93 ns on the first cut against 1.82 ns at ss_cold), and CI did not run it.
     - serious
     - ss_hot is a locked corner, so every row runs there.
     - every row at ss_hot in every CI run.
   * - R22
     - A reset rule of 6 kOhm at ss_cold accepted a 1.5/0.15 um switch that left a 6.6 mV residual with the enlarged loads.
     - minor
     - The reset_residual row holds each output within 0.1 mV of vdd at the next clock edge, every corner. M9 and M12 are 9/0.15 um.
     - the reset_residual row at every corner.
   * - R23
     - The hold latch was budgeted 0.3 ns and took 0.58 to 0.73 ns at ss_cold, 0.34 ns of it in the first inverter.
     - minor
     - The hold latch's first inverter is four to five times the first cut with an LVT pull-down, the second inverter has a weak pull-up since only its falling edge is on the path, and the NANDs are 2 um wide. The delay row holds the whole path at every corner.
     - the delay row at every corner.
   * - R24
     - The headroom bench read @m...[vth] of the bank's devices, which extraction renumbers, so the row would fail once the bank is drawn.
     - minor
     - Node A is read from the bank's nets and the thresholds from schematic devices at the same bias. The capmodel bench reads its device figures the same way.
     - the triode_edge row on the extracted bank.
   * - R25
     - With a slower latch, three samples of the mismatch run stopped with an undecided trial at 0.03 mV of overdrive, so the offset rows were not measured.
     - serious
     - The search stops at 0.1 mV. An undecided trial below that step ends the search at its midpoint, and one at a larger overdrive still fails the run.
     - the offset rows with all 30 values, and known-answer cases of the search against a stand-in comparator.
   * - R26
     - The schematic wrote each MOSFET as one wide device while the layout draws two to four fingers, so the schematic, the model's replicas and the extracted bank simulated different devices and drew different mismatch.
     - serious
     - Each MOSFET of lg_comparator is written as its drawn fingers, one instance a finger with the area and perimeter of its drawn source and drain. layout/draw_bank.py reads the fingers from the schematic and refuses fingers of one device that differ. The capacitive model's replicas are written from the same fingers.
     - the layout script's known-answer tests, the delay and offset rows on the schematic and on the extracted bank side by side in the design notes, the capmodel row.
   * - R27
     - At ss_hot the latch devices reach the input with about twice their tt gain, so the offset at ss_hot is far above the tt figure.
     - serious
     - The sizing sweep prints the offset at tt and at ss_hot for every candidate that meets the fast rows, and the contribution table is kept at both corners.
     - the offset rows at tt, the recorded mismatch runs at the other corners and the million-symbol records.
   * - R28
     - A strap channel under each of nine rows and output risers the full height of the slice put about 34 fF of wiring on each output and spent the delay that the offset needs.
     - serious
     - A compact floorplan with the output devices together, rows paired on shared strap channels and each MIM above its own output's devices, within a wiring budget per slice.
     - the imbalance table of each drawing in the layout note, the delay and offset rows on the extracted bank.
   * - R29
     - A trim calibrated at zero threshold cannot see the ladder, but the residual is judged at the real threshold.
     - serious
     - The trim bench judges each slice's bisected threshold against that sample's own tap difference. The outer slices calibrate on taps half a fine step below the normal ones, so the code that the search ends on is centred within half a step. The middle slice's references never move, and its residual lies within one step below zero.
     - the trim_residual rows, 30 samples at tt.
   * - R30
     - The trim logic's clock power has no budget, and co-simulation draws no supply current.
     - serious
     - The search logic is not built yet. Its clock is to be gated after the search and its power added to the power row. The reference trim itself draws only leakage at a fixed code, and the power row includes it.
     - the power row with the logic in place, not built yet.
   * - R31
     - No majority count reaches one step under the noise estimate within CI's time.
     - serious
     - The transistor-level trim bench uses a majority of three on a noiseless transient. The count as a register and the noise belong to the logic bench, which is not built yet.
     - the trim bench's CI time, the logic bench (not built yet).
   * - R32
     - The model under-predicts node A by about half, so a row on its trim step would fail.
     - serious
     - The trim moved to the references, where the step is the ladder's and loads no latch node. The trim bench prints the transistors' step beside the ladder's, as a record.
     - the trim bench's printed steps.
   * - R33
     - A capacitive trim on node A loads the node whose capacitance raises the offset.
     - serious
     - A trial of PMOS cells on node A (design notes, Trim element trial) and node A's drawn wiring of 11.76 fF, already over the 10 fF budget, moved the trim to the references: PMOS trees pick each slice's references from the ladder, and nothing is added to node A.
     - the untrimmed rows on the extracted bank with the trim in place at code 32, the imbalance table.
   * - R34
     - A trim code that changes during an evaluation disturbs the vote being counted.
     - minor
     - In the trim bench each step of the search is its own transient from its operating point, so a code never changes inside an evaluation, and the first vote of each is dropped. The logic's timing belongs to the logic bench, not built yet.
     - the trim bench, the logic bench (not built yet).
   * - R35
     - The trim's 224 transistors triple the cost of every whole-slicer transient, and CI fills most of its 120-minute limit.
     - serious
     - ``.ci/run`` prints each bench's share of the run minutes. The ripple parts run side by side and take 50 ps steps. Open: the trim keeps its device count, no bisection trial stops once the latch has decided, and CI takes far longer than the 30 minutes that it aims at.
     - the share table that ``.ci/run`` prints.
   * - R36
     - Supply ripple reaches the outer slices' references through the trim's switches, and the ripple row moved from 0.25 to 2.25 mV.
     - serious
     - None yet. No run has separated the path, and the row holds its limit of 4 mV.
     - the ripple row at every corner.
   * - R37
     - The middle slice's trim has no half step, so its residual reaches -1.16 steps in 6 of 30 samples.
     - serious
     - None yet. A half-step set for the middle slice is the next attempt, and trim_residual_middle is open.
     - trim_residual_middle over 30 samples.
   * - R38
     - At the redrawn bank's sizes the noise bench stops at its balance check at tt and the capnodes bracket fails at ss_cold, so the symbol-error records and node_ranking lack two corners.
     - serious
     - None yet. Both benches are unchanged, and the datasheet says which records are missing.
     - the symbol-error records, node_ranking at four corners.
   * - R39
     - At ss and -40 C the outer references settle through the trim's PMOS switches for microseconds, so start-up and a search that drops one vote fail.
     - serious
     - None yet. The datasheet states both limits.
     - no bench yet.
   * - R40
     - No trim with a calibration set per slice meets the aim of 1.5 times the untrimmed cost of a transient.
     - serious
     - None yet. Each candidate is priced by its device count before it is built, and the design notes give the trim's cost.
     - the share table that ``.ci/run`` prints.
   * - R41
     - An eye scan on transistors takes about 10 CPU hours a corner and cannot run in CI.
     - serious
     - The eye monitor is not built and is listed as such in ``signoff/pending``.
     - nothing yet.
   * - R42
     - A monitor at a quarter of the symbol rate, with its divider and counters, takes the power row to about 1.1 mW.
     - serious
     - The eye monitor is not built.
     - nothing yet.
   * - R43
     - A monitor with one reference fixed near tap_c takes the quad out of triode at the ends of its range.
     - serious
     - The eye monitor is not built.
     - nothing yet.
   * - R44
     - A clock gate in the monitor's branch skews its sample behind the data slices'.
     - minor
     - The eye monitor is not built.
     - nothing yet.
   * - R45
     - The trim's range must also carry the eye monitor's adaptive move of the thresholds.
     - minor
     - The eye monitor is not built.
     - nothing yet.
   * - R46
     - The ripple bench searched both band edges of three slices in one serial run per corner, which sat at signoff's 30-minute limit for one run, so CI failed there under load.
     - serious
     - Each slice and held state of the ripple bench is its own ngspice run, and the six run side by side. The trim fault is aimed at the references bench, one operating point, and the layout fault at the loading row. The ripple parts take a 50 ps step, about 4 minutes a part beside other runs. Open: each capnodes run takes about 28 minutes, close to the limit, and CI (5431 s at eba1796) far exceeds the 30 minutes that it aims at.
     - ``tests/test_ripple_bench.py``, ``tests/test_load_searches.py``, the share table that ``.ci/run`` prints.
