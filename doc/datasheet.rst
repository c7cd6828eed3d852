anoffset-slicer datasheet
=========================

anoffset-slicer is the PAM4 decision stage of a 200 MBd optical-link receiver on SKY130 (sky130A). Three Lewis-Gray dynamic comparators compare the differential input with thresholds of +133, 0 and -133 mV on every rising clock edge, and a NAND SR latch per slice holds each decision for a full clock period, so the three held outputs form a thermometer code. A res_high_po ladder on a 1.2 V reference sets the thresholds, each comparator carries matched MIM loads on its outputs, and an inverter chain buffers the clock. Every block is transistor-level SPICE on the kit's devices, and the comparator bank is drawn and simulated from its extraction.

Block diagram and pins
----------------------

.. code-block:: text

   vref 1.2 V --> threshold_ladder --> tap_p 1.0667 V, tap_c 1.0000 V, tap_n 0.9333 V
                                             |
   inp, inn (CM 1.0 V) --> comparator_bank (3 x lg_comparator) --> outp_k, outn_k
                                             ^                           |
   clk 200 MHz --> clock_buffer --> latch ---+               sr_latch x 3 --> q_upper, q_middle, q_lower

The top cell is ``pam4_slicer`` in ``circuits/pam4_slicer.spice``. The upper slice compares the input with tap_p - tap_n, the middle slice with zero and the lower slice with tap_n - tap_p, each moved by its trim code (Offset trim, below). The README lists the blocks and their ports.

==========================  =========  ==========================================================================
Pin                         Direction  Function
==========================  =========  ==========================================================================
vdd                         supply     1.8 V
vss                         ground     ground and substrate tap
vref                        input      reference of the threshold ladder, 1.2 V
inp, inn                    input      differential data input
clk                         input      clock, a decision on each rising edge
q_upper, q_n_upper          output     held decision of the +133 mV slice, q_upper high when inp - inn > +133 mV
q_middle, q_n_middle        output     held decision of the 0 mV slice, q_middle high when inp - inn > 0
q_lower, q_n_lower          output     held decision of the -133 mV slice, q_lower high when inp - inn > -133 mV
calibrate                   input      high puts both references of the outer slices on tap_c, for the trim search
code_upper_5 to _0          input      trim code of the +133 mV slice, bit 5 first, 32 in normal use
code_middle_5 to _0         input      trim code of the 0 mV slice
code_lower_5 to _0          input      trim code of the -133 mV slice
==========================  =========  ==========================================================================

.. figure:: layout.png
   :width: 360

   The drawn comparator bank, rendered by ``layout/plot_layout.py`` from the GDS that ``make layout`` draws. It measures 60.6 x 44.9 um, and the layout note gives its floorplan, matching and extraction (Results).

Operating conditions
--------------------

The benches drive the slicer through real source impedances and edges, and load each held output with its next stage.

==============================  ======================================================================================
Condition                       Value
==============================  ======================================================================================
Supply vdd                      1.62 to 1.98 V, 1.8 V typical
Temperature                     -40 to 85 C
Symbol rate                     200 MBd, with a 200 MHz clock whose rising edge sits at the centre of each symbol
Input                           400 mV peak-to-peak differential, levels at ±200 and ±67 mV, common mode 1.0 V,
                                through 50 ohm with 200 ps edges
Clock                           0 to vdd through 50 ohm with 200 ps edges
Reference vref                  1.2 V through 50 ohm
Threshold ladder                18 res_high_po units of 1.41 x 6.5 um, 32 kOhm at the kit's typical sheet
                                resistance, so 37.5 uA from vref by design (ladder_current row for the measured
                                current, at most 50 uA by the specification)
Load on each held output        two inverter inputs (0.65/0.15 um NMOS, 1/0.15 um PMOS) and 5 fF
Start-up                        decisions are valid once the references have settled after vdd rises. At ss and
                                -40 C the outer slices' references charge through the trim's PMOS switches for
                                microseconds, and decisions made before then fail
==============================  ======================================================================================

The sign-off corners pair slow process with low supply and fast process with high supply, and move the passives with the process.

=========  =======  ======  ===========  ===========
Corner     Process  vdd     Temperature  res, cap
=========  =======  ======  ===========  ===========
tt         tt       1.8 V   27 C         typical
ss_cold    ss       1.62 V  -40 C        high
ss_hot     ss       1.62 V  85 C         high
ff_hot     ff       1.98 V  85 C         low
=========  =======  ======  ===========  ===========

Specification
-------------

The table holds every row of the specification, as locked for the slicer and bank configurations, and the rows that the project adds, with the figures of one whole sign-off run of each configuration. Extracted means the comparator bank from its extracted layout with parasitic capacitance. In the slicer configuration the ladder, the reference trim, the clock buffer and the hold latches are simulated from their schematics, and the bank configuration simulates the extracted bank alone. A row that misses its limit is listed with its figures and reason in ``signoff/pending``.

.. include:: datasheet_table.rst

Plots
-----

The plots are made by ``make plots RUNS=FOLDER`` (``doc/plots.py``) from the run folders that the benches leave, each from the lines that its bench prints.

.. figure:: overdrive.png
   :width: 500

   Decision time of the middle slice with no mismatch, from the latch line crossing 90% of vdd on its rise to the outputs parting by vdd/2, against the overdrive of each sign. Extracted bank at tt, from ``signoff sim benches/overdrive.toml overdrive --corner tt -j 1`` at the sizes before M7 and M8 went to 0.4 um and the compact drawing, not rerun at the landed sizes.

A 3 mV overdrive decides in 1.05 ns, and every trial down to 3 uV decides inside the window. The two signs part below 1 mV, and the slowest trial is +30 uV at 1.797 ns, not the smallest overdrive. The overdrive is counted from zero, so a threshold of the mismatch-free extracted middle slice some tens of microvolts above zero would give this shape. The bench does not print which way each trial decided, so the run does not show that threshold.

.. figure:: ripple.png
   :width: 500

   Move of each slice's band edges under 50 mV peak-to-peak ripple at 37 MHz on vdd, each edge less the ripple-free threshold after the same held state. Extracted bank at tt, from the slicer's sign-off in the ``.ci/run`` named in the table above.

The ripple search resolves 0.25 mV, so a move of 0.25 mV means that the edge stays in the interval next to its ripple-free threshold. The middle slice's edges do so at every corner. The outer slices' edges move by up to 2.25 mV at tt and ss_cold and 1.75 mV at ss_hot and ff_hot, against 0.25 mV before the trim: their two references come through different trees from different parts of the ladder, and the ripple reaches them unequally (design notes, Trim design failures).

.. figure:: offset_histogram.png
   :width: 600

   Threshold of each slice less its nominal in the 30 fixed-seed mismatch samples at tt, extracted bank, from the slicer's sign-off in the ``.ci/run`` named in the table above. The sigmas are the offset rows' figures.

.. figure:: load_sweep.png
   :width: 500

   Offset of the middle slice against capacitance added to one output, from the balanced-mode model and from bisection on the transistors, half the difference of the thresholds with the load on outp and on outn. Extracted bank at tt, from ``make capsweep CAPSWEEP_CORNERS=tt`` at the sizes before M7 and M8 went to 0.4 um and the compact drawing, not rerun at the landed sizes.

The transistors move by 8.7 to 8.9 mV per fF over the sweep, so the offset is close to linear in the imbalance, and the model's 6.3 mV per fF is 27 to 29% low at every step.

Nodes A to D
------------

The capnodes bench adds 2 fF to each node pair of the middle slice in turn, first on the left node and then on the right, and bisects the threshold on the transistors. The model weighs the current that each load draws along the balanced trajectory by the latch's regeneration, as for the outputs, and passes a load on node A or node B to the output through the branch. Node D, the held outputs, moves only after the decision. The table gives the offset in mV for 2 fF, extracted bank, from the slicer's sign-off in a fresh-clone ``.ci/run`` of commit eba1796 with an empty HOME. Equation 21 of the paper, which reads the slopes of nodes A and B at the latch reaching 0.9 vdd, is printed beside it as a record.

=========  ======================  ======================  ======================  ===========  ==========
Corner     Node A model / trans.   Node B model / trans.   Outputs model / trans.  Node D       rank_match
=========  ======================  ======================  ======================  ===========  ==========
tt         3.74 / 7.71             14.21 / 20.15           16.11 / 20.95           0 / 0        1
ss_cold    no figure               no figure               no figure               no figure    none
ss_hot     3.86 / 8.24             16.91 / 23.88           21.34 / 28.26           0 / 0        1
ff_hot     5.92 / 10.13            13.78 / 20.67           12.82 / 17.76           0 / 0        1
=========  ======================  ======================  ======================  ===========  ==========

At ss_cold node A's bracket, three times the model's 1.46 mV, does not hold its loaded thresholds, so the bench stops and the stretch row node_ranking has no figure there (design review, R38). On the transistors the outputs are the most sensitive pair at tt and ss_hot, as the paper found in its 0.6 um example, and node B at ff_hot. Node B sits between M5 and the switch M7, where a load draws current that reaches the output almost whole, and it rises at 2.6 to 5.3 V/ns while the outputs fall. The model orders the four nodes as the transistors do at the three corners with figures. It under-predicts every node, by 23 to 28% at the outputs, 29 to 33% at node B and 42 to 53% at node A.

Output kick above vdd
---------------------

The rising latch line couples into both outputs through the gate overlap of M7, M8, M9 and M12, so both outputs rise above vdd before the decision. The overdrive run above prints the kick at every trial: 77.1 mV above vdd at tt on the extracted bank, the same to 0.01 mV for every overdrive. The kick is common mode and does not move the threshold (design review, R19). The other corners were not run.

Noise
-----

ngspice has no periodic noise analysis and its devices make no noise in a transient, so the input-referred noise of a clocked comparator can only be estimated from ``.noise``. The noise bench holds the latch line at 0.9 vdd with equal inputs at the middle threshold, so the middle slice sits at its balanced point with the reset switches off, and integrates the input-referred noise from 50 Hz to 5 GHz, the upper edge set by a 100 ps aperture at the short end of the outputs' fall. The figures are estimates and err high, since the band is wide and the balanced point amplifies without the regeneration that ends a real decision. The ladder's noise between tap_p and tap_n matches the thermal noise of its resistance (ratio 1.0001 at every corner).

=========  ==========================================
Corner     Input-referred noise, estimate (uV rms)
=========  ==========================================
tt         2679
ss_cold    4432
ss_hot     4249
ff_hot     2266
=========  ==========================================

The figures come from ``signoff sim signoff/slicer.toml noise --corner tt,ss_cold,ss_hot,ff_hot -j 1`` on the extracted bank., at the sizes before M7 and M8 went to 0.4 um and the compact drawing. At the landed sizes the same command (``--out /tmp/runs/final/symbol/noise``) gives 4543 uV at ss_cold, 4314 uV at ss_hot and 2276 uV at ff_hot, and at tt it stops at its balance check, since the extracted middle slice's outputs differ by more than 1 uV at the operating point.

Symbol errors
-------------

The error model adds, for each slice, its static offset from the 30-sample mismatch run at the same corner, taken at the mean plus three sigma on the side of the mean, the capacitive terms of nodes A to D (the larger of the model's and the transistors' figure per fF from the capnodes bench, times the slice's extracted imbalance at each node, all at one sign), and the supply term (the largest band-edge move under the ripple bench's 50 mV peak-to-peak at 37 MHz, without mismatch at that corner and on the worst sample of the mismatch run at tt, applied as a sine). It then runs a million seeded PAM4 symbols with the specification's levels and 200 ps edges, sampled at the symbol centre, with Gaussian noise of the .noise estimate on every decision. The margin is the smallest distance from a level to the nominal threshold less the static, capacitive and supply terms at their worst sign, and it is also given in sigmas of the noise estimate.

==========  ======  ===========  ===========  =============  ===========  =============  ==========
Corner      Slice   Errors       Margin mV    Margin sigmas  Static mV    Capacitive mV  Supply mV
==========  ======  ===========  ===========  =============  ===========  =============  ==========
ss_hot      upper   0            25.79        6.0            -39.99       0.133          0.750
ss_hot      middle  0            28.84        6.7            -37.44       0.132          0.250
ss_hot      lower   0            31.21        7.2            +35.07       0.133          0.250
ff_hot      upper   0            40.16        17.6           -25.64       0.119          0.750
ff_hot      middle  0            43.28        19.0           +23.02       0.118          0.250
ff_hot      lower   0            43.75        19.2           +22.55       0.119          0.250
==========  ======  ===========  ===========  =============  ===========  =============  ==========

The table is the model's, from ``python3 benches/symbol_errors.py model`` at each corner on run folders of the extracted bank at the landed sizes. The offset runs are ``make offset_corners RUNS=/tmp/runs/final``, the noise run is ``signoff sim signoff/slicer.toml noise --corner tt,ss_cold,ss_hot,ff_hot -j 1``, the mismatch-free ripple and capnodes figures come from the slicer's sign-off in the ``.ci/run`` named above, and the worst sample's supply term from ``signoff sim benches/symbol_errors.toml ripple --corner tt --samples 4 -j 2`` (sample 4 is the worst at tt). ``make symbol_errors`` makes the same runs in one folder and was not run whole for this table.

The records at tt and ss_cold are missing at the landed sizes. At tt the noise bench stops because the extracted middle slice's outputs differ by more than its 1 uV balance check at the operating point, so there is no noise estimate. At ss_cold the capnodes bench's bracket, three times the model's figure, did not hold one node's loaded threshold, so there are no capacitive terms and the stretch row node_ranking has no figure there either. Neither bench has been changed for these drawings yet.

A chip at three sigma of the mismatch run decides every symbol at ss_hot and ff_hot. At ss_hot, the corner that lost 1.8% of its symbols in the middle slice at the sizes before the longer switches, the smallest margin is now 25.8 mV, 6.0 noise sigmas, since the offset sigma there fell to 12.39, 12.25 and 11.28 mV (design notes, Offset at the other corners). The noise figures behind the sigmas are estimates.

Offset trim
-----------

The specification judges offset before trim, and the rows above are untrimmed. The trim is a mode that we add so that a part far out in the mismatch run still decides every symbol. Each slice picks its references from the ladder through PMOS trees: refp from eight fine taps 1.667 mV apart above its tap, refn from eight ladder nodes 13.33 mV apart, so that its threshold moves by its 6-bit code less 32 in fine steps, from -53.3 to +51.7 mV. The references carry no current, so at code 32 they sit on their taps, and the trim adds no load to any node of the latch. A trial of capacitive cells on node A missed the step bound at ff_hot and left about 12 fF on a node A that is already over its wiring budget (design notes, Trim element trial and Choice of the trim element).

The calibration runs with the receiver's front end muted, inp and inn at the common mode.

=====  ==========================================================================================
Step   Action
=====  ==========================================================================================
1      calibrate high: both references of the outer slices move to the set around tap_c, whose fine taps lie half a step below the normal ones, so every slice compares a zero input with its own trim
2      each slice's code from 32, a successive approximation from bit 5 to bit 0, each bit kept when most of the counted decisions are 1; the first decision after a code change is not counted
3      the final codes frozen, calibrate low, the references back on their taps
=====  ==========================================================================================

The half step puts the outer slices' final code within half a step of the threshold that they had at zero, and the middle slice, whose references do not move, ends within one step below it. The trim bench counts three decisions a bit and starts each step from a settled operating point, so its references never follow a code change. On a chip they do, through the trim's PMOS switches, and at ss and -40 C that takes far longer than a period. A search that discards only the first decision after a code change therefore fails there and ends many steps from the threshold. The logic that will run the search on the chip is not built yet, and the wait that it needs after a code change at the cold corners is not established.

The figures below come from the extracted bank with the ladder, the trim, the clock buffer and the hold latches as schematics, in the slicer's sign-off of the first ``.ci/run`` on a fresh clone of commit af6e9e0 (folder build/signoff/slicer). The trim bench runs the search and then bisects each slice's threshold with the frozen code, calibrate low, and judges the residual against that sample's own tap difference. The step is the threshold at the final code plus one less that at the final code. The range runs hold the input at plus and then minus 49.56 mV, four times the largest untrimmed sigma, during calibration, and give the distance from the held input to the slice's threshold at the code that the search found, with no mismatch.

=========  ===============  ====================  =====================  ========================
Corner     Step, mV         Range codes (+, -)    Range distance, steps  Residual, steps
=========  ===============  ====================  =====================  ========================
tt         1.66 to 1.70     62, 2                 0.81                   -1.16 to +0.62 (30 samples)
ss_cold    1.66 to 1.70     62, 2                 0.76                   fails (search as above)
ss_hot     1.66 to 1.68     61 to 62, 1 to 2      0.88                   not run
ff_hot     1.66 to 1.70     62, 2 to 3            0.63                   not run
=========  ===============  ====================  =====================  ========================

The steps in the table are the range runs' own, with no mismatch. Across the 30 mismatch samples at tt the step measured at each sample's final code runs from 1.11 to 2.05 mV: the reference of a slice still moves a little with its last decisions, and one upper-slice sample measured above the 2 mV bound. The ladder's step, one sub-unit over eight, is 1.688 mV at tt (the model's figure, printed beside the transistors' as a record). No search ended at code 0 or 63. By slice, the tt residuals are -0.93 to +0.55 steps (upper), -1.16 to +0.02 (middle) and -0.97 to +0.62 (lower). Six middle-slice samples fall between -1.02 and -1.16 steps, so trim_residual_middle is open. The middle slice's references do not move in calibration, so its code gets no half step. The trim bench's residual at the other corners with mismatch was not run, since 30 samples take about 16 minutes of CI on 8 cores at one corner.

With the residual in place of the static offset, at one step (1.70 mV) and at the worse sign, and the other terms as for the untrimmed table except the supply term, which is the mismatch-free one, the model's million-symbol records are:

==========  ======  ===========  ===========  =============  ===========  =============  ==========
Corner      Slice   Errors       Margin mV    Margin sigmas  Static mV    Capacitive mV  Supply mV
==========  ======  ===========  ===========  =============  ===========  =============  ==========
ss_hot      upper   0            63.08        14.6           +1.70        0.133          1.750
ss_hot      middle  0            64.58        15.0           +1.70        0.133          0.250
ss_hot      lower   0            63.08        14.6           +1.70        0.134          1.750
ff_hot      upper   0            63.60        28.0           +1.70        0.119          1.250
ff_hot      middle  0            64.60        28.5           +1.70        0.119          0.250
ff_hot      lower   0            63.10        27.8           +1.70        0.120          1.750
==========  ======  ===========  ===========  =============  ===========  =============  ==========

The records come from ``python3 benches/symbol_errors.py model --corner C --offset F --noise N --ripple F --capnodes F --residual-mv 1.70``, with F the sign-off folder named above and N the noise run ``signoff sim signoff/slicer.toml noise --corner tt,ss_cold,ss_hot,ff_hot -j 1 --out /tmp/runs/ref/noise`` at commit 5205fe1, whose trim differs from the sign-off's only in its switch and string sizes. tt and ss_cold have no record, as for the untrimmed table: the noise bench stops at its balance check at tt, and the capnodes bracket does not hold at ss_cold. A trimmed part keeps more than 63 mV of margin at ss_hot and ff_hot, against 25.8 mV for an untrimmed part at three sigma.

The trim has costs. The ripple row's shift rose from 0.25 to 2.25 mV (limit 4 mV), in the outer slices only, whose references come through the trees; no bench has yet separated the path. The offset rows read 10.57, 7.89 and 9.17 mV at tt against 8.94, 8.17 and 7.69 mV before; the redrawn bank draws new mismatch, and the bank's own offset row, which has no trim, moved from 8.17 to 10.31 mV with it. Every transient of the whole slicer takes about three times as long, so the ``.ci/run`` that made these figures took 4929 s on 8 cores, against about 950 s before the trim and the 30 minutes that CI aims at. In that run the trim bench's 30 samples took about 17 minutes of wall time and the range runs about 7 more, by the times of their run folders, and the ripple bench's four corners, run side by side, about 26 minutes.

Porting from the published form
-------------------------------

The comparator keeps the Lewis-Gray structure and the device names M1 to M12 of J. He, D. Chen and R. Geiger, "Detailed Analyses in Prediction of Capacitive-Mismatch-Induced Offset in Dynamic Comparators". Its Section IV gives a sizing in 0.6 um CMOS at 3 V (Table I), which we carried to 1.8 V on SKY130 as below.

=======================  =================================  =====================================================
Item                     Published form                     This design
=======================  =================================  =====================================================
Process and supply       0.6 um CMOS, 3 V                   sky130A, 1.8 V (1.62 to 1.98 V)
Latch line               0 to 3 V, 10 MHz, 20 ns high       0 to vdd from the clock buffer, 200 MHz, an
                                                            evaluation window of 2.495 ns at tt
Input quad M1 to M4      16/1.2 um                          nfet_01v8 5/0.8 um, in triode
References               1.6 and 1.2 V                      ladder taps of 1.0667, 1.0 and 0.9333 V
Latch NMOS M5, M6        16/1.2 um                          nfet_01v8 17/0.35 um
Switches M7, M8          16/1.2 um                          nfet_01v8 10/0.15 um
Latch PMOS M10, M11      16/1.2 um                          pfet_01v8_lvt 14.5/0.4 um
Reset switches M9, M12   16/1.2 um                          pfet_01v8 9/0.15 um
Output loads             none                               cap_mim_m3_1 of 3 x 3 um on each output, 19.8 fF
=======================  =================================  =====================================================

The window is the overdrive run's. The sections below give the reasons for the input devices, their headroom, the reference common mode and the loads. The latch devices were sized for offset against delay and power in two recorded sweeps, on the schematic and on the drawn bank, and the design notes give both (Sizing, and Resize on the drawn bank).

Input devices
~~~~~~~~~~~~~

All four quad devices have one size, so at each slice's threshold the two branches see the same pair of gate voltages and the threshold equals refp - refn. In triode each branch conducts in proportion to the sum of its two gate voltages, which keeps the threshold there when the input common mode differs from the reference common mode. The quad's transconductance is small against its conductance, so the mismatch of M5 to M8, M10 and M11 reaches the input multiplied by a gain that falls as node A rises. With a 10/0.8 um quad M5 reached the input with 4.45 mV per mV and the offset bench gave a sigma of 13.3, 14.4 and 13.3 mV (design notes, Offset far above the specification, schematic at tt). The 5/0.8 um quad lets node A rise, and M5 now reaches the input with 2.55 mV per mV and each quad device with about 1.03 (offset contribution note, schematic as drawn at tt). Twice the quad's area at the same W/L (10/1.6 um) loads node A and gave 10.3 to 12.4 mV (design notes, Sizing, candidate quad_area on the schematic).

We kept nfet_01v8 rather than nfet_01v8_lvt. The LVT device's threshold is about 0.1 V lower at ss_cold (0.571 against 0.674 V in a one-device operating point at W = 8 um and L = 0.8 um), but its mismatch coefficient of 5.456 mV um against 3.36 mV um times a geometry factor near 1.07 needs 2.3 times the area for equal threshold sigma (input quad note, Choice of nfet_01v8, on the kit's models).

Triode headroom
~~~~~~~~~~~~~~~

Table I places the references at 1.6 and 1.2 V with a 3 V supply. At 1.8 V the quad, M5, M7 and the PMOS pair share 1.2 V less, and at an outer slice's threshold the two lowest quad gates sit at 0.933 V, 67 mV below the common mode. Node A must stay below the overdrive of those devices for the quad to stay in triode. The headroom bench (``benches/headroom.py``) holds the input at each slice's threshold and reads node A and the four quad gates at the slope instant, and the ``triode_edge`` row holds node A over the smallest overdrive below 1 for every slice at every corner. At tt on the extracted bank node A reaches 252 mV against 324 mV of smallest overdrive in the outer slices and 391 mV in the middle one, with the quad's thresholds read from its drawn fingers (``signoff sim signoff/slicer.toml headroom --corner tt --out /tmp/runs/model/headroom_tt``). The rule used to be half the overdrive, which needed the 10/0.8 um quad and its larger offset, so it was withdrawn (design review, R14). At the fast, cold crossing of the ranges (ff_cold_high_passives) node A reaches 358 mV against 289 mV and the row misses (corner crossings note, extracted).

Reference common mode
~~~~~~~~~~~~~~~~~~~~~

The published references sit at a common mode of 1.4 V and 0.4 V apart. Here the taps share the 1.0 V common mode that the specification sets for the input, because at equal common modes both branches see the same pair of gate voltages at the threshold, and the threshold is then exact in or out of triode. The ladder has 18 equal res_high_po units from vref to vss with taps at 16/18, 15/18 and 14/18 of vref. Units 1.41 um wide hold the outer thresholds to about 0.8 mV of unit mismatch, against 3.8 mV at 0.35 um (design review, R10, by hand from the kit's coefficients), and 2 pF of MIM on each tap turns the kickback of a decision into common mode on the threshold pairs. When the input common mode moves 50 mV from the taps', the curvature of the quad device with the lowest gate near its triode edge moves the outer thresholds (the ``common_mode_move`` rows, and design notes, Common-mode move of the outer thresholds).

Load sizing
~~~~~~~~~~~

The published comparator has no added output load. Section III of the paper derives, in equation 20, the offset that a capacitance imbalance between the outputs causes: the extra capacitance draws its share of current at the output slope, KCL at node A passes that current on through the ratio of the node-A capacitances to the gate-source capacitance of M5, and the input must return it through the quad's transconductance. The offset is therefore proportional to the imbalance and to the output slope at the latch edge, and Section IV proposes matched capacitors on the outputs, where speed allows, to slow that slope. Each output carries a 3 x 3 um cap_mim_m3_1, 19.8 fF by hand with the kit's edge growth, on top of about 18 fF of extracted wiring (layout note, Results).

The capmodel bench adds 2 fF to one output, then to the other, and bisects the threshold on the transistors. At tt on the extracted bank at the landed sizes the threshold moves by 20.8 mV, a sensitivity of 10.4 mV per fF (the slicer's sign-off in the ``.ci/run`` named above), well inside the 60 mV per fF that the design review budgeted at tt (R1). Equation 20 alone predicts 127.9 mV. The model weighs the load's current and the input's current along the balanced trajectory by the latch's regeneration, with its replicas rebuilt from the drawn fingers, and predicts 16.0 mV, 22.9% low. Its ``capmodel`` row meets 25% at tt, ss_cold and ss_hot and misses by 27.7% at ff_hot (design notes, Third form with the drawn fingers). At that sensitivity the drawn imbalance of 0.005 fF between a slice's outputs (layout note, Results) gives about 0.05 mV. By hand from the kit's MIM mismatch of 0.47% um, each 3 x 3 um load has a sigma of about 0.16%, so a pair differs by about 0.044 fF in sigma, which adds about 0.5 mV of offset sigma at that sensitivity. Larger loads would lower the sensitivity further, but every femtofarad on an output adds to the delay, which binds at ss_hot (``delay`` row), and to the charge of each decision, so the loads stay at the specification's 20 fF or so.
