Design review
=============

The plan was read against the specification before any design work, by reading and hand calculation. Each finding below was shown with a concrete failing case. The table gives the case, its severity, what the plan or the design now does about it, and the test or run that covers it. Cases marked open are in ``signoff/pending``.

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
     - Switches of 6 to 8 um^2 at L of at least 0.5 um, node A kept near its headroom bound, the clock buffer budgeted for the larger gates.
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
     - capmodel row at every corner, node_ranking stretch row (not built yet).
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
     - The benches as built took 508 s of wall time on 8 cores in one run of ``.ci/run`` on a fresh clone. capnodes is not built yet.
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
     - The row stays as specified. The supply term from the worst mismatch sample is not built yet.
     - ripple bench, and a pending entry for the model's supply term.
   * - R12
     - A failed measure keeps its old value in a .control loop, and an undecided comparator leaves the latch holding an earlier decision.
     - minor
     - A trial counts only when the outputs part by vdd/2 before latch falls. Every measure is checked, and an undecided trial fails the run.
     - known-answer tests of the trial decision (a garbled and a missing input), and the checks inside the offset, ripple and delay decks.
   * - R13
     - For an 8 um^2 switch, sigma(Vt) of the pair is 1.85 mV, which is 4.6 to 10.3 mV at the input. At tt the switches alone give 7.4 mV against the 7 mV row, and about 19 um^2 a switch would be needed, which raises the clock buffer and total power to about 1.1 mW.
     - serious
     - Open. The contribution table measures the switches at 2.7 mV per mV, 5.4 mV for the pair, and the latch NMOS M5 and M6 above them at 12 mV, so switch area alone cannot reach 7 mV. The joint choice with the latch devices and the clock buffer is in the pending list.
     - offset rows, power row, contribution table.
