Design notes
============

Each note records a design failure, its cause and the fix. Figures name the run that made them. Those of the sections before Drawn bank come from the schematic, and each figure of the later sections says whether it comes from the schematic or the extracted bank.

Reset residual at ss_cold
-------------------------

The first cut had reset switches M9 and M12 of 1.5/0.15 um. At ss_cold the output that fell in the previous evaluation was still 6.6 mV short of vdd at the next clock edge, because each output carries about 95 fF once the gates of M5, M10 and M11 are counted. That residual outweighed a 5 mV overdrive, so every slice repeated its previous decision and the delay bench at ss_cold gave no figure. The switches went to 4.5/0.15 um, which held until the resize below widened M5, M6, M10 and M11 and left 0.385 mV at ss_hot (sweep candidate wide). The switches are now 9/0.15 um, and the ``reset_residual`` row holds the residual at 0.1 mV at every corner.

Hysteresis from the hold latch
------------------------------

The first cut drove the vss-side NMOS of each NAND2 straight from the comparator outputs. The channel of that NMOS is inverted whatever the held state, but the PMOS of the same input and the drain of the stacked NMOS are not. Both outputs dip towards 0.9 V during an evaluation, so the load seen by a regenerating node still depended on the held decision. On the first cut the offset bench gave a hysteresis of -4.5 mV on the middle slice at tt, against a budget of 1 mV, and -21 mV at ss_cold, where the reset residual above added to it. Each latch input now passes through two inverters. The first is the only load on the comparator output, and its output starts low in every reset phase, so its load no longer depends on history. With the buffers the offset bench reports no hysteresis at the resolution of its bisection (29 uV) in all 30 samples at tt.

Triode headroom of the quad
---------------------------

With the quad at 8/0.8 um, node A reached 143 mV at the slope instant at ss_cold, 1.10 times half the smallest quad overdrive (headroom bench, ss_cold). Widening the quad to 10/0.8 um lowered node A to 123 mV, a ratio of 0.94. That rule held node A low, which raised the gain from the latch devices to the input, and it has been withdrawn. The quad is now 5/0.8 um (Sizing, below), so the figures of this note and of the note on the quad device describe the 10/0.8 um quad.

The bench reads each quad device's threshold from replicas of its drawn fingers, every finger at the bias that the bank's nets show, and fails unless the fingers agree. At the present sizes ``signoff sim signoff/slicer.toml headroom --corner tt --out /tmp/runs/model/headroom_tt`` gives these figures on the extracted bank at tt.

======  ===========  ============================  =====
Slice   Node A (mV)  Smallest quad overdrive (mV)  Ratio
======  ===========  ============================  =====
upper   252.0        324.0                         0.778
middle  251.5        390.6                         0.644
lower   252.0        324.0                         0.778
======  ===========  ============================  =====

Balanced-mode model against the transistors
-------------------------------------------

Equation 20 passes the output imbalance to node A through Csum/Cgs5, which treats node A as capacitive. The slope window does not see that, because node A settles in a few picoseconds, so the model solves the same KCL with conductances: the quad's Gm2 divides between its own conductance G_A and the conductance of the M5 and M7 stack. The capmodel bench of one ``signoff run`` gives these figures for 2 fF on one output.

=========  ============  ===============  ==================  =================  =========
Corner     Equation 20   Model            Resistive ratio     Transistors        Error
=========  ============  ===============  ==================  =================  =========
tt         215.6 mV      77.8 mV          1.75                59.4 mV            30.9%
ss_cold    161.5 mV      57.2 mV          1.82                51.7 mV            10.6%
ff_hot     248.1 mV      93.4 mV          1.71                61.2 mV            52.6%
=========  ============  ===============  ==================  =================  =========

The model is met at ss_cold and misses the specification's 25% at tt and ff_hot, always on the high side. We have not found the cause. A likely one is that every quantity is read at one instant, while the outputs and node A keep moving until the decision is made, and the error grows with the output slope. With the first-cut quad (8/0.8 um) the bench gave 53% at tt, so the error also depends on the sizing. The slope rule and the form were fixed before the first comparison and are not tuned. The row is in the pending list.

Capacitive model along the balanced trajectory
----------------------------------------------

The resistive form reads every quantity at the latch reaching 0.9 vdd, which falls on the steep part of the outputs' fall at some corners and not at others (design review R15). We fixed three forms before comparing any of them with the transistors. Each keeps the linearisation of the balanced method (J. He, D. Chen and R. Geiger, "Detailed Analyses in Prediction of Capacitive-Mismatch-Induced Offset in Dynamic Comparators", Section II) and reads the device quantities of the left half from schematic devices held at the extracted bank's node voltages, every 10 ps from the latch crossing 0.1 vdd. Since the schematic was written as drawn fingers, each device is rebuilt finger by finger, and its currents, conductances and capacitances are the sums over its fingers. The input's branch transconductance g_input is the quad's gm2 passed through the M5 and M7 stack, with nodes A and B solved without capacitance, as in the resistive form. The forms are the same at every corner and carry no fitted constant.

1. At the PMOS pair's turn-on. The outputs fall through vdd less the threshold of M10, after which the full latch regenerates and later currents hardly move the decision. The offset is 2 fF times the output slope there over g_input there.
2. Over the window up to that turn-on. From the peak of the kick above vdd to the turn-on, the extra charge is 2 fF times the outputs' fall, and the input's is Vos times the integral of g_input, so the offset is their ratio.
3. Weighted by regeneration. With vd the difference of the outputs, C dvd/dt = (gm10 + g_gate - gds10 - g_output - g_reset) vd + g_input Vos - 2 fF dVout/dt, where g_gate and g_output are the branch's transconductances from the M5 gate and from the output, and g_reset the conductance of the reset switch. The decision is the sign of the drive integrated with the weight exp(-integral of the growth rate), so the offset is the weighted integral of 2 fF dVout/dt over the weighted integral of g_input. C is the output's capacitance from its own KCL, the PMOS and reset currents less the branch current over the slope, fitted where the latch line has settled and the outputs fall at more than a fifth of their steepest.

The third form is the model that the capmodel row judges, chosen before the comparison because it alone carries the regeneration that ends the balance. The bench prints all three, with the resistive form at the clock instant and equation 20 as records.

The capmodel bench gave these figures on the extracted bank, 2 fF on one output, from ``signoff sim signoff/slicer.toml capmodel`` at tt, at ss_hot and ss_cold together, and at ff_hot. Offsets are in mV and each error is against the transistors' bisected figure.

=========  ===========  ===============  ===============  ===============  ===============
Corner     Transistors  Clock instant    Attempt 1        Attempt 2        Attempt 3
=========  ===========  ===============  ===============  ===============  ===============
tt         17.33        36.88 (+112.8%)  12.44 (-28.2%)   43.74 (+152.4%)  12.60 (-27.3%)
ss_cold    16.54        26.42 (+59.7%)   7.58 (-54.2%)    14.49 (-12.4%)   12.74 (-23.0%)
ss_hot     23.81        57.89 (+143.2%)  13.76 (-42.2%)   45.11 (+89.5%)   16.49 (-30.7%)
ff_hot     14.96        38.27 (+155.8%)  41.58 (+178.0%)  84.75 (+466.5%)  10.17 (-32.0%)
=========  ===========  ===============  ===============  ===============  ===============

None of the three meets the specification's 25% at every corner. The third is the best, from 23.0% at ss_cold to 32.0% at ff_hot, and the capmodel row stays in the pending list with that figure. At ss_hot the bisection of the slow extracted bank first stopped on a trial that had not decided within the latch window, 0.04 mV from its threshold. The search now ends at the midpoint when that happens in an interval of 0.4 mV or less, which is under 2% of the figure. The tt run was made before that change and met no undecided trial.

What the runs show:

* The first two forms depend on the turn-on instant, which lands inside the kick at ff_hot (1.29 ns, 34 ps after the kick's peak), where the slope and the window say little about the decision. They swing by a factor of six across the corners.
* The third form under-predicts at every corner, by 23 to 32%, so the spread across corners fell from 96 points with the clock-instant form to 9. The growth rate stays below 1.5 per ns while the outputs fall and reaches 5 to 7.5 per ns only on the plateau, so the input's current keeps acting for about 0.3 ns after the load current has stopped, and that sets the figure.
* The schematic replicas did not balance on the plateau. At tt at 1.9 ns the branch replica drew 212 uA while the PMOS replica supplied 166 uA, and the outputs moved by 6 uA worth. At ff_hot it was 252 against 231 uA. The schematic then wrote each device as one wide instance while the extraction has its drawn fingers, so every conductance that the form read carried an error of this size, and a branch that draws too much gives a g_input that is too large and an offset that is too small. The next subsection reruns the third form with replicas of the drawn fingers.
* We did not measure the outputs' differential capacitance, which the third form takes as the common-mode figure of its own KCL (140 to 173 fF). The cross-coupled gates make it larger, which would slow the growth and lower the figure further, so it does not explain the shortfall.

Three recorded forms have missed, so no further form is tried before the rest of the specification is built.

Third form with the drawn fingers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once the schematic wrote each MOSFET as its drawn fingers (design review, R26), the bench rebuilt its replicas from those fingers. This is the third form with corrected devices, not a further form: its equations, instants and windows are those above. ``signoff sim signoff/slicer.toml capmodel --corner CORNER --out /tmp/runs/model/capmodel_CORNER``, one corner at a time, gives these figures on the extracted bank, 2 fF on one output, in mV.

=======  ===========  ==========  ======
Corner   Transistors  Third form  Error
=======  ===========  ==========  ======
tt       17.34        13.51       -22.1%
ss_cold  16.54        13.68       -17.3%
ss_hot   23.76        18.02       -24.2%
ff_hot   14.98        10.94       -27.0%
=======  ===========  ==========  ======

The replicas now balance on the plateau. In the replica operating points that these runs leave in their folders, the branch draws 171.1 uA against the PMOS pair's 171.7 uA at tt at 2.1 ns, and 232.3 against 232.7 uA at ff_hot at 2.2 ns. The error fell by 5.0 to 6.5 points at every corner, and the form meets 25% at tt, ss_cold and ss_hot, but misses at ff_hot, so the capmodel row stays in the pending list.

What is left is not the extracted wiring at nodes A and B, which the form leaves out of g_input. On the schematic as drawn, which has none, the same bench misses by 24.2% at tt (model 20.48 against 27.01 mV, ``signoff sim signoff/slicer.toml capmodel --corner tt --schematic --out /tmp/runs/model/capmodel_schematic_tt``). Nor is it the size of the step: at tt the transistors move by 4.43, 8.71, 13.06 and 17.33 mV for 0.5, 1.0, 1.5 and 2.0 fF, linear within 2.3%, and the form stays 22 to 24% low at every load (``signoff sim benches/sweeps.toml capsweep --corner tt --out /tmp/runs/model/capsweep_tt``, extracted bank). The form still under-predicts at every corner, most at ff_hot, where the PMOS pair turns on 30 ps after the kick's peak, and least at ss_cold, where that takes 223 ps.

On the schematic as drawn at ff_hot the bench stops with 'need a current and a slope at three or more instants' (``--schematic --out /tmp/runs/model/capmodel_schematic_ff_hot``). The outputs stop falling steeply 10 ps after the latch line reaches 0.98 vdd, so the fit of the output capacitance holds two instants of 10 ps. The schematic as written before held three (27.8%, a copy at commit 9e070cb, ``--out /tmp/runs/model/capmodel_before_schematic_ff_hot``), and so does the extracted bank at ff_hot, the least that the fit takes. The rule was fixed before the first comparison and is not tuned, so at ff_hot the capacitance rests on 30 ps of the fall.

Offset far above the specification
----------------------------------

With the first cut's sizes the offset bench gave an offset sigma of 13.3 mV (upper), 14.4 mV (middle) and 13.3 mV (lower) over 30 samples at tt, against the specification's 7 mV. The contribution table shows the cause. The latch NMOS M5 and M6 refer to the input with 4.45 mV per mV and the switches M7 and M8 with 2.7 mV per mV, because the triode quad's Gm2 is small against its conductance G_A. The latch PMOS M10 and M11 follow with 0.84 mV per mV, on the poor matching of pfet_01v8_lvt. Larger latch devices cost output capacitance, which raises the comparator's charge per decision and slows it, so the fix was chosen together with the power and delay rows in the sizing sweep below.

Sizing
------

The offset rows missed by twice with the first cut, because the wide quad made the latch devices' gain to the input large. We sized the slicer on scratch copies, one copy a candidate, with ``benches/sizing.py``. Each candidate is a set of device sizes over the landed design with the quad at 5/0.8 um, the reference of the sweep. For each one the driver runs the offset bench over 30 samples at tt, the delay bench at all four corners and the power split at tt. The table below comes from ``make sizing RUNS=/tmp/runs/sizing/sweep`` for the first ten rows, from ``python3 benches/sizing.py --scratch /tmp/runs/sizing/sweep/sizing --cores 4 --only trip_low trip_low_14`` for the next two and from the same command with ``--only latch_fall`` for the last, all on the schematic before the bank was drawn. The driver now simulates the drawn bank and runs a candidate's offset search only when it meets delay, power, the glitch margin and the reset residual, so these rows need ``--schematic --every-offset`` to be run again. The PMOS-length candidate pmos_038 was named ``chosen`` when the sweep ran. Offset is sigma in mV, delay the worst of six edges in ns, power in mW at tt, and the glitch margin (V) and reset residual (mV) are the worst of the four corners, all at ss_cold and ss_hot respectively. The total includes 0.002 mW drawn by the bench's output loads.

==============  =====  ======  =====  =======  ======  =====  =====  =====  =====  ======  ======  ========
Candidate       Upper  Middle  Lower  ss_cold  ss_hot  Total  Bank   Clock  Hold   Ladder  Glitch  Residual
==============  =====  ======  =====  =======  ======  =====  =====  =====  =====  ======  ======  ========
base            7.60   7.32    8.25   1.979    2.074   0.706  0.347  0.282  0.029  0.045   0.159   0.002
wide            7.20   7.30    8.02   1.815    1.931   0.930  0.541  0.283  0.059  0.045   0.175   0.385
pmos_038        6.33   6.14    7.12   1.736    1.875   0.978  0.561  0.306  0.064  0.045   0.212   0.074
switches_12     6.42   6.37    7.24   1.710    1.856   0.949  0.551  0.287  0.064  0.045   0.211   0.066
switches_7      7.05   8.04    8.16   1.666    1.848   0.885  0.532  0.243  0.064  0.045   0.209   0.047
pmos_040        6.19   5.94    6.94   1.775    1.906   0.980  0.563  0.306  0.065  0.045   0.201   0.075
pmos_050        5.80   5.38    6.45   1.986    2.093   0.999  0.578  0.306  0.068  0.045   0.165   0.077
quad_area       10.34  12.39   10.88  1.665    1.911   1.003  0.588  0.307  0.062  0.045   0.207   0.127
hold_skewed     6.70   6.68    7.55   1.766    1.921   0.984  0.561  0.311  0.064  0.045   0.230   0.031
clock_landed    6.43   6.28    7.20   1.821    1.962   0.987  0.564  0.311  0.065  0.045   0.211   0.032
trip_low        6.17   6.01    6.95   1.788    1.937   0.973  0.560  0.287  0.079  0.045   0.211   0.067
trip_low_14     none   none    none   1.817    1.958   1.002  0.570  0.306  0.079  0.045   0.211   0.076
latch_fall      6.27   6.05    7.04   1.799    1.926   0.990  0.564  0.313  0.066  0.045   0.201   0.058
==============  =====  ======  =====  =======  ======  =====  =====  =====  =====  ======  ======  ========

The candidates are these.

==============  =====================================================================================
Candidate       Sizes
==============  =====================================================================================
base            quad 5/0.8 um, everything else as landed
wide            M5 and M6 17/0.5 um, M10 and M11 14.5/0.35 um, hold latch's first inverter tripled
                and the rest doubled
hold_skewed     wide with the skewed hold latch and M9 and M12 at 11/0.15 um. The first inverter has
                an LVT 5 um pull-down and a 1.68 um pull-up, the second inverter 1.3 and 0.42 um,
                the NANDs 2 um with a 0.42 um feedback pull-up, all at L = 0.15 um
pmos_038        hold_skewed with the skewed clock buffer and M10 and M11 at 14.5/0.38 um. The
                buffer's stages have NMOS and PMOS widths of 1 and 1, 1.2 and 6, 9 and 8, 16 and
                60 um
switches_12     pmos_038 with M7 and M8 at 12/0.5 um
switches_7      pmos_038 with M7 and M8 at 7/0.5 um
pmos_040        pmos_038 with M10 and M11 at 14.5/0.40 um
pmos_050        pmos_038 with M10 and M11 at 14.5/0.50 um
quad_area       pmos_038 with the quad at 10/1.6 um
clock_landed    pmos_038 with the landed clock buffer
trip_low        pmos_040 with M7 and M8 at 12/0.5 um, the first inverter's pull-down at 7 um and the
                NANDs at 3 um
trip_low_14     trip_low with M7 and M8 at 14/0.5 um
latch_fall      pmos_040 with the clock buffer's falling path as landed and M9 and M12 at 9/0.15 um
==============  =====================================================================================

pmos_040 is the only candidate that met every row on the schematic at tt, with thin margins: the lower slice's 6.94 mV against 7.0 mV, 1.906 ns against 2.0 ns at ss_hot, 0.201 V of glitch margin against 0.2 V at ss_cold and 0.980 mW against 1.0 mW. Its fully skewed clock buffer, however, lets the latch line fall after the offset bench's trial has ended at the slow corners (note below). We therefore chose latch_fall, whose sizes are in ``circuits/`` with the reason beside each device. Its lower slice misses 7.0 mV by 0.04 mV, and that row stays on the pending list. The extracted bank will add output capacitance, which moves offset, delay and power in the same direction as a longer PMOS pair, so the layout has little room.

At the final sizes the delay bench (``signoff sim signoff/slicer.toml delay --corner tt,ss_cold,ss_hot,ff_hot -j 3``), the trip bench (``signoff sim benches/sweeps.toml trip --corner tt,ss_cold,ss_hot,ff_hot -j 1``) and the PAM4 bench (``signoff sim signoff/slicer.toml pam4 --corner tt,ss_cold,ss_hot,ff_hot -j 3``) give these figures on the schematic. Power is judged at tt only, where it is 0.990 mW.

=======  ========  ======  ===============  ===========  =========
Corner   Delay ns  Trip V  Glitch margin V  Residual mV  Decisions
=======  ========  ======  ===============  ===========  =========
tt       1.491     0.677   0.373            0.005        300
ss_cold  1.799     0.645   0.201            0.008        300
ss_hot   1.926     0.655   0.276            0.058        300
ff_hot   1.673     0.682   0.604            0.006        300
=======  ========  ======  ===============  ===========  =========

What the sweep shows:

* The PMOS pair's length is the strongest lever. From 0.38 to 0.50 um the lower slice falls from 7.12 to 6.45 mV while delay at ss_hot grows from 1.875 to 2.093 ns and the glitch margin shrinks from 0.212 to 0.165 V, since a weaker pair lets the output that should stay high dip further.
* The switches carry most of the clock power, but their gain to the input rises as they shrink. At 7/0.5 um they save 0.093 mW and cost 1.9 mV on the middle slice.
* Twice the quad's area at the same W/L (quad_area) loads node A, which keeps it low at the slope instant, and the offset doubles.
* Every candidate is bound by output capacitance. Each device that lowers offset adds to it, and with it to delay, power and the reset residual.
* The hold latch's first inverter cannot lower its trip point by its ratio at ss_cold, where the PMOS threshold holds it up. An LVT pull-down does (hold_skewed against wide, 0.175 to 0.230 V). Skewing the second inverter and the NANDs towards the decision's edges, and the clock buffer towards the latch line's rise (clock_landed against pmos_038, 0.087 ns), buys back the delay.
* A lower trip point and stronger NANDs (trip_low) cost delay at ss_hot rather than saving it, and with 14/0.5 um switches (trip_low_14) power reached 1.002 mW. We stopped that candidate's offset run once its power row had failed, so it has no offset figures.

The power split of every candidate comes from the power split bench, ``signoff sim benches/sweeps.toml power_split --corner tt``, which meters the bank, the clock buffer, the hold latches, the output loads and the ladder separately.

Sweep on the drawn fingers
~~~~~~~~~~~~~~~~~~~~~~~~~~

Once the comparator was written as its drawn fingers, the driver stopped on it, since it rewrote one line a device and found no line named XM1. It now rewrites each comparator device as its fingers. A candidate gives the device's total width, its length and its model, the finger count stays as in the schematic, and each finger gets the total width over that count. Each finger's drain and source keep their share of a diffusion, the whole of one at a row's end and half of one shared with the next finger, so that an area scales with the finger's width and a perimeter keeps its count of 0.5 um ends. The hold latch, the NANDs and the clock buffer keep the rewrite of one line a device. With the present sizes the rewrite gives back the schematic unchanged, and the light_clock row below repeats every figure of the sign-off run in Resize on the drawn bank. For each candidate that meets delay, power, the glitch margin and the reset residual at all four corners, the driver runs the offset bench over 30 samples at tt and at ss_hot, since the latch devices reach the input with up to twice their tt gain at ss_hot (design review, R27).

The table comes from the drawing of ``layout/draw_bank.py`` at commit ee4f887, with each candidate drawn again from its own sizes and every figure taken on its extracted bank. The light_clock row is from ``python3 benches/sizing.py --scratch /tmp/runs/sizing/present --cores 4 --only light_clock`` and the fast_8_03 row from the same command with ``--only fast_8_03 fast_10_03``. The long_switches and balanced rows are from the same command with ``--cores 2 --every-offset --only long_switches`` and ``--only balanced``, run side by side, so that their offset was run although they miss a row. The rows with no offset are from the same command with ``--cores 1 --no-offset --only`` and the candidate's name, which runs delay and power alone. Offset is sigma in mV over 30 samples, the first three columns at tt and the next three at ss_hot. Delay is the worst of six edges in ns, power is in mW at tt, and the glitch margin (V, at ss_cold in every row) and the reset residual (mV, at ss_hot in every row) are the worst of the four corners.

=================  =====  ======  =====  =====  ======  =====  =======  ======  ======  =====  =====  =====  =====  ======  ======  ========
Candidate          Upper  Middle  Lower  Upper  Middle  Lower  ss_cold  ss_hot  ff_hot  Total  Bank   Clock  Hold   Ladder  Glitch  Residual
=================  =====  ======  =====  =====  ======  =====  =======  ======  ======  =====  =====  =====  =====  ======  ======  ========
light_clock        7.74   10.87   9.84   12.75  18.74   15.92  1.805    1.933   1.710   0.906  0.560  0.236  0.063  0.045   0.215   0.06
fast_8_03          7.45   6.95    8.83   11.55  10.86   12.64  1.835    1.979   1.722   0.928  0.558  0.247  0.076  0.045   0.211   0.05
long_switches      7.72   7.41    5.61   11.02  10.59   7.43   1.943    2.100   1.827   1.002  0.585  0.292  0.078  0.045   0.209   0.064
balanced           7.66   6.77    7.19   10.13  9.54    9.51   1.944    2.081   1.836   0.991  0.603  0.263  0.079  0.045   0.201   0.065
switches_03        none   none    none   none   none    none   1.863    2.004   1.756   0.938  0.568  0.261  0.063  0.045   0.214   0.06
switches_05        none   none    none   none   none    none   1.955    2.119   1.844   0.988  0.585  0.292  0.064  0.045   0.211   0.064
switches_8_03      none   none    none   none   none    none   1.848    1.998   1.739   0.915  0.558  0.247  0.063  0.045   0.213   0.05
switches_03_clock  none   none    none   none   none    none   1.857    1.998   1.756   0.969  0.568  0.290  0.063  0.045   0.214   0.058
latch_042          none   none    none   none   none    none   1.875    2.024   1.766   0.939  0.592  0.236  0.064  0.045   0.214   0.13
latch_05           none   none    none   none   none    none   1.964    2.156   1.832   0.976  0.628  0.235  0.066  0.045   0.214   0.276
pmos_18_045        none   none    none   none   none    none   1.896    2.027   1.807   0.944  0.595  0.237  0.064  0.045   0.204   0.065
pmos_18_05         none   none    none   none   none    none   1.989    2.112   1.849   0.956  0.605  0.237  0.066  0.045   0.189   0.067
hold_fast          none   none    none   none   none    none   1.792    1.915   1.694   0.920  0.560  0.236  0.077  0.045   0.213   0.06
hold_fast_first    none   none    none   none   none    none   1.794    1.926   1.753   0.944  0.570  0.236  0.091  0.045   0.217   0.061
reset_11           none   none    none   none   none    none   1.815    1.944   1.722   0.918  0.564  0.245  0.062  0.045   0.216   0.039
strong             none   none    none   none   none    none   2.040    2.197   1.921   1.041  0.620  0.294  0.081  0.045   0.199   0.07
strong_latch       none   none    none   none   none    none   2.123    2.297   1.988   1.086  0.654  0.303  0.082  0.045   0.198   0.096
medium             none   none    none   none   none    none   1.993    2.139   1.880   1.018  0.612  0.278  0.081  0.045   0.200   0.068
light_reset        none   none    none   none   none    none   1.931    2.089   1.814   0.990  0.581  0.283  0.079  0.045   0.209   0.12
=================  =====  ======  =====  =====  ======  =====  =======  ======  ======  =====  =====  =====  =====  ======  ======  ========

Every candidate is light_clock, the present sizes, with the changes below. hold_fast is the hold latch with its second inverter's pull-down at 2.6 um and the NANDs' input a devices at 3 um.

=================  =====================================================================================
Candidate          Sizes
=================  =====================================================================================
fast_8_03          hold_fast with M7 and M8 at 8/0.3 um
long_switches      hold_fast with M7 and M8 at 10/0.5 um
balanced           hold_fast with M7 and M8 at 10/0.3 um and M10 and M11 at 18/0.45 um
switches_03        M7 and M8 at 10/0.3 um
switches_05        M7 and M8 at 10/0.5 um
switches_8_03      M7 and M8 at 8/0.3 um
switches_03_clock  switches_03 with the clock buffer's stages 3 and 4 at 8/14 and 20/56 um
latch_042          M5 and M6 at 17/0.42 um
latch_05           M5 and M6 at 17/0.5 um
pmos_18_045        M10 and M11 at 18/0.45 um
pmos_18_05         M10 and M11 at 18/0.5 um
hold_fast          the faster hold latch alone
hold_fast_first    hold_fast with the first inverter at a 7 um LVT pull-down and a 2.4 um pull-up
reset_11           M9 and M12 at 11/0.15 um
strong             long_switches with M10 and M11 at 18/0.45 um
strong_latch       strong with M5 and M6 at 17/0.42 um and M9 and M12 at 11/0.15 um
medium             strong with M7 and M8 at 10/0.4 um
light_reset        long_switches with M9 and M12 at 7/0.15 um
=================  =====================================================================================

What the sweep on the drawn fingers shows:

* The switches' length is the strongest lever, and most of all at ss_hot. Over the three slices the rms of the sigmas falls from 9.57 to 6.98 mV at tt and from 15.99 to 9.81 mV at ss_hot with M7 and M8 at 10/0.5 um and the faster hold latch (light_clock against long_switches). That costs 0.167 ns at ss_hot and 0.096 mW, of which 0.056 mW is the clock buffer driving the switches' larger gates, and puts power over the specification's 1.0 mW on this drawing.
* At 0.3 um the switches cost 0.071 ns and 0.032 mW (switches_03), and at 8/0.3 um 0.065 ns and 0.009 mW (switches_8_03). With the faster hold latch, 8/0.3 um switches meet delay, power, the glitch margin and the reset residual on this drawing and take the rms to 7.78 mV at tt and 11.71 mV at ss_hot (fast_8_03), but the lower slice still gives 8.83 mV at tt. A larger clock buffer for the heavier latch line buys 0.006 ns for 0.031 mW (switches_03_clock), so the buffer stays as it is.
* M5 and M6 at 0.42 and 0.5 um cost 0.091 and 0.223 ns at ss_hot and raise the reset residual to 0.13 and 0.276 mV, since their gates load the outputs. The reset switches would have to grow with them, and 11 um in place of 9 um takes only 0.021 mV off (reset_11).
* The longer PMOS pair costs 0.094 ns at 18/0.45 um and takes the glitch margin at ss_cold to 0.204 V, and at 18/0.5 um it misses that row (0.189 V). With the switches at 10/0.3 um it gives an rms of 7.22 mV at tt and 9.73 mV at ss_hot (balanced), about what the 0.5 um switches give alone, at 0.991 mW and with 0.201 V of glitch margin.
* The faster hold latch takes 0.018 ns off at ss_hot for 0.014 mW. Growing its first inverter at the same ratio gives back 0.011 ns of that, through the load it puts on the comparator output.

Sweep on the compact drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We then ran the leading candidates on the compact drawing of the layout note (merge 34e262b). The rows without offset come from ``python3 benches/sizing.py --scratch /tmp/runs/sizing/compact --cores 1 --no-offset --only`` and the candidate's name, and the fast_10_04 row from ``python3 benches/sizing.py --scratch /tmp/runs/sizing/compact --cores 4 --only fast_10_04``. The fast_10_03 row comes from the run of ``--only fast_8_03 fast_10_03`` above. The branch took the compact drawing while fast_8_03 ran, and the driver copies the tree when a candidate starts, so fast_10_03 was drawn compact. The columns are those of the table above, and every figure comes from the extracted compact bank.

=============  =====  ======  =====  =====  ======  =====  =======  ======  ======  =====  =====  =====  =====  ======  ======  ========
Candidate      Upper  Middle  Lower  Upper  Middle  Lower  ss_cold  ss_hot  ff_hot  Total  Bank   Clock  Hold   Ladder  Glitch  Residual
=============  =====  ======  =====  =====  ======  =====  =======  ======  ======  =====  =====  =====  =====  ======  ======  ========
light_clock    none   none    none   none   none    none   1.745    1.881   1.615   0.841  0.527  0.204  0.063  0.045   0.208   0.056
fast_10_03     10.62  8.04    12.04  16.52  12.61   18.22  1.784    1.923   1.637   0.887  0.533  0.229  0.078  0.045   0.205   0.057
fast_10_04     9.93   9.98    9.52   14.31  14.90   14.03  1.829    1.975   1.680   0.912  0.541  0.245  0.078  0.045   0.204   0.06
long_switches  none   none    none   none   none    none   1.871    2.026   1.719   0.936  0.549  0.261  0.078  0.045   0.204   0.061
long_latch     none   none    none   none   none    none   1.951    2.128   1.788   0.982  0.585  0.270  0.080  0.045   0.204   0.089
=============  =====  ======  =====  =====  ======  =====  =======  ======  ======  =====  =====  =====  =====  ======  ======  ========

fast_10_03 and fast_10_04 are hold_fast with M7 and M8 at 10/0.3 and 10/0.4 um. long_switches and long_latch are as in the table above.

What the compact drawing shows:

* With the present sizes it takes 0.052 ns off at ss_hot (1.881 against 1.933 ns) and 0.065 mW off at tt (0.841 against 0.906 mW), far less than the 0.285 ns that the design review puts on the former drawing's wiring (R28). The layout note (Results) gives the cause: the outputs carry 17.7 fF against 12 fF, node A 14.6 fF against 10 fF and node B 16.0 fF against 6 fF. With the present sizes it gives 12.55, 11.32 and 13.07 mV of offset sigma at tt (layout note, Simulation).
* The longer switches with the faster hold latch cost 0.042 ns at 0.3 um and 0.094 ns at 0.4 um, and at 0.5 um they miss the delay row (2.026 ns). The longer latch NMOS adds another 0.1 ns (long_latch).
* fast_10_03 and fast_10_04 meet delay, power, the glitch margin and the reset residual. At tt they give 10.62, 8.04 and 12.04 mV and 9.93, 9.98 and 9.52 mV, against the present sizes' figures above on the same drawing. At ss_hot the 0.4 um switches give the lower rms over the slices, 14.42 against 15.96 mV, as the switches' share of the variance at ss_hot predicts (offset contribution note), but they leave 0.025 ns to the delay row.
* No candidate that meets the delay row reaches the 7 mV of the offset rows at tt, and none with longer switches stays within 1.9 ns at ss_hot. Of those that meet these four rows, fast_10_04 gives the lowest offset at ss_hot. The offset rows stay in the pending list.

Landed sizes on the guarded drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We landed fast_10_04, whose switches at 0.4 um gave the lowest offset at ss_hot of the candidates that meet delay, power, the glitch margin and the reset residual. The drawing then gained the far risers, bars and guards of the layout note, which brought each slice's threshold back to the schematic's, so the landed figures come from that drawing. The offset rows had four recorded attempts before the compact floorplan. The table gives the attempts since, each a 30-sample run at tt on the extracted bank with a delay and a power that meet their rows.

=======  =======================  ===========  =====  ======  =====  ===========  ========
Attempt  Drawing                  Sizes        Upper  Middle  Lower  ss_hot (ns)  Power mW
=======  =======================  ===========  =====  ======  =====  ===========  ========
5        compact                  light_clock  12.55  11.32   13.07  1.881        0.841
6        compact                  fast_10_03   10.62  8.04    12.04  1.923        0.887
7        compact                  fast_10_04   9.93   9.98    9.52   1.975        0.912
8        guarded                  fast_10_04   8.94   8.17    7.69   1.960        0.914
=======  =======================  ===========  =====  ======  =====  ===========  ========

Attempt 5 is the layout note's run at the sizes before the sweep, 6 and 7 are the sweep on the compact drawing above, and 8 is the slicer's sign-off in the ``.ci/run`` named in the datasheet. On the guarded drawing with the sizes before the sweep the layout note's run gave 11.36, 10.04 and 13.00 mV. The power split of attempt 8 at tt, from ``signoff sim benches/sweeps.toml power_split --corner tt --out /tmp/runs/final/power_split``, is 0.544 mW in the bank, 0.245 mW in the clock buffer, 0.078 mW in the hold latches and 0.045 mW in the ladder.

Offset against power on the guarded drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bound of the design review's R20 still holds in its form. For one device type a device's offset contribution squared times its capacitance is fixed by the kit's mismatch coefficient, and the bank's power is the charge of its output nodes, so offset squared times bank power is about constant at a given node A and wiring. Attempt 8 gives an rms of 8.28 mV over the three slices at 0.544 mW in the bank. At that product 7.0 mV needs about 0.76 mW in the bank and 1.13 mW in all, and the 6 mV at which one 30-sample run would pass 7 mV in every slice needs about 1.04 mW in the bank alone, against the 1.0 mW power row. The delay row leaves 0.04 ns at ss_hot, and the sweep's cheapest further step, M5 and M6 at 0.42 um, costs 0.09 ns. The levers that move the bound are the same as in R20, the gain from the latch devices to the input (node A at the slope instant) and the clock power, and the wiring that the floorplan still carries over its budget (layout note, Results). The offset rows therefore stay in the pending list with attempt 8's figures.

Benches that lost a corner at the landed sizes
----------------------------------------------

Two benches that fed the symbol-error records at earlier sizes give no figure at one corner on the guarded drawing with the landed sizes, and we have not changed either yet.

* The noise bench at tt stops at its balance check, since the extracted middle slice's outputs differ by more than 1 uV with equal inputs at the middle threshold (``signoff sim signoff/slicer.toml noise --corner tt,ss_cold,ss_hot,ff_hot -j 1 --out /tmp/runs/final/symbol/noise``). The likely cause, not yet checked by a run, is the drawing's residual offset, 0.05 mV at that slice, so that the balanced point would have to be found by a search rather than set at the nominal threshold.
* The capnodes bench at ss_cold finds decisions of +1 at both ends of one node's bracket of plus and minus 4.36 mV, three times the model's figure, in the slicer's sign-off of the ``.ci/run`` named in the datasheet, so the stretch row node_ranking has no figure there. The model under-predicts that node by more than the factor that the bracket allows, and the bracket needs the transistors' own figure or a wider factor.

Glitch margin at ss_cold
------------------------

The widened design with the hold latch's first inverter tripled (sweep candidate wide) kept only 0.175 V between the lowest dip of the output that should stay high and the trip point of the latch's input buffer at ss_cold, against the 0.2 V row. At ss_cold the first inverter's PMOS barely conducts near its trip point, so its ratio hardly moves that point, and every step that lengthens the PMOS pair deepens the dip. The first inverter now has an LVT pull-down of 5/0.15 um against a 1.68/0.15 um pull-up. The delay bench gives 0.201 V at ss_cold with the chosen sizes, the least of the four corners.

Undecided trials in the contribution search
-------------------------------------------

With the resized latch the contribution bench stopped on an undecided trial, since its bisection runs to 10 uV and the slower latch cannot resolve a trial that close to the threshold before the latch line falls. An undecided trial inside a bracket narrower than 0.1 mV now ends that device's search at the trial, and the bench prints how many searches ended so. An undecided trial in a wider bracket still fails the run.

Latch line past the offset trial
--------------------------------

With pmos_040's sizes, ``make offset_corners RUNS=/tmp/runs/sizing/final`` failed all 30 samples at ss_cold with 'offset: trial measure failed'. The offset bench ends each trial at a fixed time and reads the outputs where the latch line falls through 90% of vdd. The fully skewed clock buffer made that fall slow enough at ss_cold to come after the trial's end. The devices of the buffer's falling path are back at their first-cut sizes and the reset switches, which now have a longer reset phase, at 9/0.15 um (latch_fall in the sweep). Together this costs 0.02 ns of delay at ss_hot and 0.01 mW, and raises the lower slice from 6.94 to 7.04 mV.

Offset at the other corners
---------------------------

The offset rows hold at tt, where the specification states them. We ran the same 30 samples at the other corners with the final sizes, on the schematic. The ss_cold run is from ``make offset_corners RUNS=/tmp/runs/sizing/final2``, which then stopped at the missed row because the target ended at the first failing corner (it now runs all three). The other two are ``signoff sim signoff/slicer.toml offset --corner ss_hot --samples 30 -j 4 --out /tmp/runs/sizing/final2/offset_ss_hot`` and the same with ff_hot. The tt column is the sweep's latch_fall candidate.

=========  =========  ==========  =========  ==================
Corner     Upper mV   Middle mV   Lower mV   Hysteresis mV
=========  =========  ==========  =========  ==================
tt         6.27       6.05        7.04       0
ss_cold    6.31       5.99        7.06       0
ss_hot     8.32       8.75        9.14       -0.23 to -0.12
ff_hot     6.13       6.00        6.94       -0.12 to 0
=========  =========  ==========  =========  ==================

At ss_hot the offset is a third above its tt figure. The contribution table was not run at these earlier sizes, and at the present ones it finds the cause in the latch devices (below). Hysteresis is given as the range over the 30 samples, within the 1 mV row at every corner.

At the sizes chosen on the drawn bank (Resize on the drawn bank, below) we ran the same 30 samples on the extracted bank, each corner as ``signoff sim signoff/slicer.toml offset --corner ss_cold --samples 30 -j 3 --out /tmp/runs/final/offset_ss_cold`` and likewise for ss_hot and ff_hot (``-j 2`` for ff_hot), the three at once. The tt row is the spec check of one ``signoff run signoff/slicer.toml``.

=========  =========  ==========  =========  ==================
Corner     Upper mV   Middle mV   Lower mV   Hysteresis mV
=========  =========  ==========  =========  ==================
tt         7.74       10.87       9.84       -0.12 to 0
ss_cold    8.02       11.74       11.40      -0.12 to 0
ss_hot     12.75      18.74       15.92      -0.35 to -0.23
ff_hot     7.09       9.38        8.22       -0.12 to 0
=========  =========  ==========  =========  ==================

At ss_hot the offset is 1.6 to 1.7 times its tt figure on the extracted bank, against 1.3 times on the schematic at the earlier sizes. The specification states offset at tt, so these are records, but at ss_hot the middle slice's sigma is a quarter of the 67 mV between a PAM4 level and its threshold. The contribution table at the present sizes, on the schematic as drawn, gives the cause: the latch devices reach the input with 1.4 to 2.1 times their tt gain at ss_hot, and the switches M7 and M8 take 46% of the variance there against 31% at tt (offset contribution note).

At the landed sizes on the guarded drawing, ``make offset_corners RUNS=/tmp/runs/final`` gives the other three corners on the extracted bank, and the tt row is the slicer's sign-off in the ``.ci/run`` named in the datasheet. The target exits non-zero because each corner misses the 7 mV rows, which hold at tt alone.

=========  =========  ==========  =========  ==================
Corner     Upper mV   Middle mV   Lower mV   Hysteresis mV
=========  =========  ==========  =========  ==================
tt         8.94       8.17        7.69       -0.12 to 0
ss_cold    9.82       8.60        7.96       0
ss_hot     12.39      12.25       11.28      -0.35 to -0.23
ff_hot     8.03       7.64        7.32       -0.12 to 0
=========  =========  ==========  =========  ==================

The ss_hot figures are 1.3 to 1.5 times those at tt, against 1.6 to 1.7 before, and the middle slice's ss_hot sigma fell from 18.74 to 12.25 mV, as the contribution table at the landed sizes predicts from the smaller share of M7 and M8.

Undecided trials in the ripple search
-------------------------------------

At the final sizes the ripple bench stopped at ss_hot on the schematic with 'ripple: undecided evaluation'. Its own bisection ran closer to the threshold than the slower latch resolves inside its window, the cause that the offset search had before it moved to the shared threshold search (doc/offset_search.rst).

The ripple bench now uses that search. A trial there evaluates 11 periods, and ``benches/ripple_decision.inc`` turns them into one decision. For the low edge of the band the trial decides +1 when any period decides +1 and -1 when all decide -1. For the high edge it decides -1 when any period decides -1 and +1 when all decide +1. Otherwise an undecided period leaves the trial undecided, and the search checks one resolution either side of it. ``tests/test_ripple_search.py`` runs both files against ``tests/cases/ripple_stand_in.sp``, a behavioural comparator that gives each of its 11 periods its own threshold and a dead zone. Its cases cover each edge found to the resolution with the extreme period first or last, an undecided period outweighed by a decided one, an undecided last step on either side and every mix of period counts for both edges. An undecided trial 1 mV from the edge, a bracket that misses on either side, garbled counts and a missing decision file must fail.

The threshold search's resolution of 0.1 mV, which the offset bench uses, is too fine for the extracted bank at ss_hot. With it, ``signoff sim signoff/slicer.toml ripple --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out /tmp/runs/ripple/all`` stopped in the upper slice's first search at ss_hot with 'search: undecided trial further than the resolution from the threshold'. A copy of that corner's deck that printed each trial, run with the same ngspice settings, showed the trial at 134.281 mV undecided, with the outputs 0.79 V apart as latch fell against the 0.81 V that a decision needs, and the check 0.1 mV below it undecided too, at 0.22 V. The trial at 135.218 mV decided with 1.20 V. The ripple bench therefore searches to 0.4 mV. It takes eight steps over the 120 mV bracket of a ripple-free threshold and five over the 16 mV bracket of a band edge, where it took ten and six before, so each threshold is known to within 0.25 mV. A band edge's bracket is centred on its ripple-free threshold, so the printed move is an odd multiple of 0.25 mV and cannot fall below it.

After ``make layout``, the same command on the extracted bank gives these figures, the largest move of any band edge at each corner.

=========  ============
Corner     Largest move
=========  ============
tt         0.25 mV
ss_cold    0.25 mV
ss_hot     1.25 mV
ff_hot     0.25 mV
=========  ============

At tt, ss_cold and ff_hot every band edge of every slice lies in the interval next to its ripple-free threshold, so the ripple moves it by less than the search resolves. At ss_hot the middle slice's edges move by 0.75 mV and the outer slices' by the table's figure, each edge as far out as the other, so the row is met at every corner. The comparator bank is the extracted one and the ladder, clock buffer and SR latches are simulated from their schematics. The run took 15.6 minutes on two cores, about 8 minutes a corner, where the same command with 0.1 mV had taken about 10 minutes a corner until it stopped.

Runs side by side
-----------------

With the trim in place one ripple run took about 26 minutes a corner, one serial series of searches over three slices and both band edges, and under CI's load three of its four corners passed signoff's 30-minute limit for one run. The ripple bench is now ``benches/ripple.py``, a command bench that runs ``benches/ripple_part.sp`` once for each slice and held state, six ngspice runs side by side, each in its own folder. A part searches the ripple-free threshold after its held state and then the band edge of that history, with the same search, resolution and brackets as before, and the command prints the lines that the single deck printed. ``tests/test_ripple_bench.py`` checks the deck that selects each part, the reading of a part's log, the assembly of the low and high edges and the largest move, and the runs side by side with a stand-in for ngspice.

The capnodes bench runs its eight bisections the same way, four at a time (``whole_slicer.RUNS_AT_ONCE``), since one whole-slicer run holds about 380 MB and signoff runs the corners of several benches at once, and capmodel runs its two side by side. At tt on 4 cores the capnodes run took 475 s, and its printed figures equal those that the serial code gives on the same simulator output.

The planted fault that exchanges bit 5's select lines in the upper slice's refn tree was caught by the trim_range row, which reruns two calibrations at every corner. It is now caught by the references bench, one operating point that gives each reference's distance from its tap at code 32. ``signoff sim signoff/slicer.toml references --corner tt,ss_cold,ss_hot,ff_hot`` gives at most 0.0029 mV (ss_cold), against the project's bound of 0.1 mV, and on a patched copy 53.2 to 53.3 mV at every corner.

A fresh-clone ``.ci/run`` of commit 8178db3 with an empty HOME passed in 6902 s. Its ripple runs gave the earlier figures and took these times, by the share table that it printed.

=========  ============  ============================================
Corner     Largest move  Minutes of the run
=========  ============  ============================================
tt         2.25 mV       22.2
ss_cold    2.25 mV       24.3
ss_hot     1.75 mV       29.0
ff_hot     1.75 mV       28.8
=========  ============  ============================================

Alone at ss_hot on 8 cores the same run took 5.7 minutes. In CI the six parts of four corners ran beside capmodel's and capnodes' corners, up to about 40 ngspice runs on 8 cores, so the split gained little against the limit, and the whole run took 6902 s against 5730 s for the serial benches of commit dd15988, whose ripple runs were stopped at the limit. capmodel took 25.3 and capnodes 28.0 minutes at tt in the same run. Two changes followed that run. The ripple parts use the KLU solver, which ran one part at ss_hot in 4.8 minutes against 5.8 beside the same simulations, with the same figures. The layout fault, a stub on the middle slice's outp, is aimed at the loading row, whose bench reads it as 13.06 mV at tt and 14.15 mV at ss_cold (``signoff sim signoff/slicer.toml loading --corner tt,ss_cold`` on a patched copy), where the delay row had rerun four delay transients one after another and taken 13.6 of the faults' 13.7 minutes. Both came after the run above and are not in its times. The sign-off's cost still far exceeds the 30 minutes that CI aims at, and a run under 15 minutes needs less work in each whole-slicer transient, not more runs side by side.

The ripple parts' print step of 10 ps was also ngspice's largest step, and it set 6192 time points in one trial of 11 periods, where a step of 50 ps leaves 1462 and the time step control places the rest. At 50 ps one part (the upper slice after a held 1) at tt ran in 1.6 minutes against 5.1 on an otherwise idle machine, with the same printed lines. ``signoff sim signoff/slicer.toml ripple --corner tt,ss_cold,ss_hot,ff_hot -j 2`` then gave the largest move of each corner as before, and each part took 3.5 to 4.2 minutes beside four offset samples. 23 of the 24 parts printed the lines of the CI run of 0028b21 byte for byte. The lower slice after a held 1 at ss_hot found its threshold without ripple one search step higher (0.479 against 0.244 mV) and its band edge 0.5 mV closer to it (1.25 against 1.75 mV), one step of each search. The offset bench keeps 10 ps. At 20 ps three of four mismatch samples at tt (``--samples 4``) moved one slice's offset by one step of its search, 0.117 mV, and at 50 ps three of four moved by up to three steps, so its figures would no longer be those of the runs that the documents quote.

A fresh-clone ``.ci/run`` of commit eba1796 with an empty HOME then passed in 5431 s, with both configurations SIGNOFF OPEN and 5 of 5 faults caught. By the share table that it printed, the ripple bench took 17.06 run minutes, 4.55 at the longest corner, against 96.16 and 27.90 in the run of 0028b21. capnodes is now the longest run, about 28.3 minutes at each of its four corners, close to signoff's limit for one run, and capmodel follows with 19.39 minutes. offset's 30 samples took 180.63 run minutes and trim's 127.28.

Drawn bank
----------

The figures of this section come from the bank drawn by ``layout/draw_bank.py`` and extracted with parasitics "c", except where a figure is marked as the schematic's. The wiring of each node and the difference within each pair are in the layout note (Results). The outputs of every slice match well inside the plan's 0.03 fF. With no mismatch and the first drawing's sizes, the bank_offset bench puts the middle slice's threshold at -0.049 mV on the extracted bank and on the schematic (``signoff sim signoff/bank.toml bank_offset --corner tt --samples 0``, with and without ``--schematic``).

Crossing tracks unbalanced the outputs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the cross-coupled rows each net has pins on both sides of the slice's centre line. The first routing gave every net one riser, so a net's track crossed the centre line in some channels and shared them with its partner on the next track. Extraction then gave outp 0.48 fF less than outn in every slice, with node A at 0.37 fF and node B at 0.41 fF, and on that bank the delay bench at tt saw no slice's q rise at 5 mV overdrive. Every net now has a riser on each side, mirrored with its partner's, and each pair crosses the centre line in two stacked links between vss tracks, where the net that jumps the other in met3 alternates. Dummy gates are tied towards the row's outer end, so the rows are exact mirror images.

Output risers side by side
~~~~~~~~~~~~~~~~~~~~~~~~~~

With the risers of outp and outn in neighbouring columns, the extraction put 8.6 fF between the two outputs of a slice, which counts twice while they regenerate. A vss riser now stands between them and the coupling is 4.1 fF, most of it in the links and the rows of M10 and M11.

Delay on the extracted bank
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The drawn wiring is far larger than the schematic's former estimate of 1.5 fF an output and 0.5 fF at nodes A and B, and the delay row misses at ss_cold, ss_hot and ff_hot on the extracted bank at the final sizes. The extracted ranges over the six trials come from the spec check of one ``signoff run signoff/slicer.toml`` on a fresh clone, the schematic ones from ``signoff sim signoff/slicer.toml delay --corner tt,ss_hot --schematic`` and, for ss_cold, from the sizing sweep's latch_fall candidate.

=========  ==================  ==================
Corner     Schematic           Extracted bank
=========  ==================  ==================
tt         1.40 to 1.46 ns     1.71 to 1.78 ns
ss_cold    1.80 ns at most     2.05 to 2.15 ns
ss_hot     1.78 to 1.89 ns     2.25 to 2.37 ns
ff_hot     not run             1.96 to 2.03 ns
=========  ==================  ==================

The same run gives 1.161 mW at tt against 0.990 mW on the schematic, and a reset residual of 0.345 mV at ss_hot against 0.058 mV, since the reset switches were sized for the schematic's output capacitance. On a scratch copy of an earlier drawing whose configuration set ``extracted`` to the netlist less some of its capacitors, the ss_hot range fell to 1.88 to 2.07 ns without the output wiring and to 2.09 to 2.27 ns without the wiring of nodes A and B, so the outputs cost most of the time. The first routing, with one riser a net, carried 20.5 fF on each output, so the mirrored risers and links that match the outputs cost about a third of their wiring.

A rerouted trial that did not land kept every output riser 1.2 um from its neighbours, dropped the vss screen between the outputs and mirrored the second link of each pair. It passed DRC and LVS and lowered each output's wiring from 35.7 to 31.4 fF (8.8 fF of it to vss instead of 15.4 fF, but 7.9 fF between the outputs instead of 4.7 fF). The delay bench gave 2.36 ns at ss_hot against 2.37 ns, the pam4 bench 1.143 mW, and the bank_offset bench 8.80 mV of sigma against 7.44 mV, on a larger cell (4486 against 3676 um^2), so the drawing did not change. Removing groups of capacitors from that trial's netlist put 1 fF between the outputs at about 0.017 ns at ss_hot, 1 fF from an output to any other net at 0.0075 ns and 1 fF on node B at 0.0066 ns. Even with no output and node B wiring the trial would take about 1.96 ns at ss_hot, so rerouting alone cannot close the row. The next step is a sizing made with the drawn parasitics in the loop (smaller reset and latch devices where the extracted outputs allow, a faster hold latch) together with a floorplan that carries each output on fewer matched risers. The delay, power, reset residual and offset rows stay in the pending list with these figures until then.

Resize on the drawn bank
~~~~~~~~~~~~~~~~~~~~~~~~

A scratch copy of the delay bench that printed each internal crossing at ss_hot on the extracted bank (latch_fall sizes) showed where the 2.37 ns went on the middle slice's falling edge. The clock buffer took 0.28 ns to the latch line's 50% point, the comparator 1.45 ns from there to the falling output's 50% point, and the hold latch 0.64 ns from there to q. The comparator's time is set by the output capacitance, and every output carries the drawn wiring, the drain of M8 or M7, and the gates of M5 and M10 or M6 and M11.

We therefore resized with the drawn bank in the loop. ``benches/sizing.py`` now draws each candidate's bank in its scratch copy and runs every bench on the extracted netlist. It runs the 30-sample offset search only for a candidate that meets delay, power, the glitch margin and the reset residual, since the offset search takes about ten minutes on four cores. The table comes from ``python3 benches/sizing.py --scratch /tmp/runs/sizing/drawn --cores 4 --only short_switches short_latch narrow_switches light_clock wide_pmos long_pmos wide_latch standard_pmos``. Its columns are those of the sweep above, with delay also at ff_hot, and an offset of none means that the candidate missed one of those rows, so its offset search was not run. The reference is latch_fall, whose extracted figures are those of the delay section above. The sweep ran on the drawing before the gate tracks moved closer to the diffusion (layout note), which takes at most 0.8 fF off each net.

===============  ======  ======  ======  =======  =======  =======  ======  ======  ======  ======  ======  ======  ========
Candidate        Upper   Middle  Lower   ss_cold  ss_hot   ff_hot   Total   Bank    Clock   Hold    Ladder  Glitch  Residual
===============  ======  ======  ======  =======  =======  =======  ======  ======  ======  ======  ======  ======  ========
short_switches   none    none    none    2.002    2.204    1.890    1.055   0.648   0.293   0.066   0.045   0.215   0.333
short_latch      8.88    8.63    8.27    1.844    1.969    1.769    0.983   0.580   0.293   0.063   0.045   0.216   0.079
narrow_switches  8.48    9.14    9.14    1.809    1.935    1.719    0.947   0.565   0.272   0.062   0.045   0.215   0.057
light_clock      8.63    9.32    9.35    1.811    1.940    1.717    0.910   0.562   0.237   0.063   0.045   0.215   0.057
wide_pmos        9.79    8.04    9.45    1.812    1.958    1.784    0.938   0.589   0.238   0.063   0.045   0.226   0.061
long_pmos        none    none    none    1.901    2.011    1.734    0.916   0.568   0.237   0.064   0.045   0.194   0.058
wide_latch       none    none    none    1.830    1.969    1.772    0.954   0.602   0.241   0.064   0.045   0.209   0.114
standard_pmos    none    none    none    5.000    2.551    1.604    0.969   0.533   0.293   0.096   0.045   -0.041  0.076
===============  ======  ======  ======  =======  =======  =======  ======  ======  ======  ======  ======  ======  ========

===============  =====================================================================================
Candidate        Sizes
===============  =====================================================================================
short_switches   latch_fall with M7, M8 14/0.15
short_latch      short_switches with M5, M6 17/0.35
narrow_switches  short_latch with M7, M8 10/0.15
light_clock      narrow_switches with the clock buffer's stages 3 and 4 at 6/10 and 14/40 um
wide_pmos        light_clock with M10, M11 18/0.4
long_pmos        light_clock with M10, M11 14.5/0.45
wide_latch       light_clock with M5, M6 20/0.35 and M9, M12 10/0.15
standard_pmos    short_latch with M10, M11 as pfet_01v8
===============  =====================================================================================

What the sweep on the drawn bank shows:

* M7 and M8 at minimum length switch harder, and narrower they put less drain on each output. 14/0.5 to 14/0.15 um took 0.17 ns at ss_hot and 0.11 mW off (latch_fall against short_switches), and 10 um in place of 14 um another 0.03 ns and 0.04 mW (short_latch against narrow_switches).
* M5 and M6 at 0.35 um in place of 0.5 um took another 0.24 ns off at ss_hot (short_switches against short_latch). It is the step that meets the delay row. Against latch_fall's 7.65, 7.44 and 8.79 mV, short_latch gives 1.2 mV more sigma in the upper and middle slices and 0.5 mV less in the lower one.
* With the lighter latch line, the clock buffer's last two stages shrink by a third for 0.04 mW at 0.005 ns.
* The longer PMOS pair misses delay at ss_hot and the glitch margin at ss_cold (long_pmos), and wider M5 and M6 miss the reset residual (wide_latch), so neither had an offset run. The wider PMOS pair meets every fast row, and its offset cannot be told from light_clock's with 30 samples (wide_pmos).
* The standard-threshold PMOS pair has half the LVT device's mismatch coefficient, but at ss_cold the output that should stay high then falls 0.041 V below the hold latch's trip point before the pair turns on, and the slices repeat their held state (a delay of 5 ns counts a missed q as one period).

We chose light_clock. Redrawn with the closer gate tracks, it gives these figures in one ``signoff run signoff/slicer.toml`` on the extracted bank: 1.933 ns at ss_hot, 0.906 mW at tt, a glitch margin of 0.215 V at ss_cold and a reset residual of 0.06 mV at ss_hot, so the delay, power and residual rows are met. Its offset sigma in the same run is 7.74, 10.87 and 9.84 mV. Four attempts on the drawn bank met delay and power (short_latch, narrow_switches, light_clock and wide_pmos) and gave 8.0 to 9.8 mV, so the offset rows stay in the pending list with the run's figures. At these sizes M5 and M6 and the switches carry 69% of the variance at tt on the schematic as drawn (offset contribution note), and each change that lowers their share costs delay that the drawn bank no longer has. On the schematic, narrow_switches gives 7.04, 7.59 and 8.00 mV (a scratch copy with its sizes, ``signoff sim signoff/slicer.toml offset --corner tt --samples 30 -j 4 --schematic``), so these sizes miss 7 mV there too.

Common-mode move of the outer thresholds
----------------------------------------

The common_mode_move rows miss on the extracted bank at the chosen sizes. ``signoff sim signoff/slicer.toml threshold --corner tt,ss_cold -j 2`` and the same with ss_hot and ff_hot give these moves of the upper slice's threshold, the lower slice's being the same with the sign turned.

=======  ======================  ======================
Corner   Input common mode 0.95  Input common mode 1.05
=======  ======================  ======================
tt       5.63 mV                 -1.76 mV
ss_cold  6.33 mV                 -1.05 mV
ss_hot   -0.29 mV                2.29 mV
ff_hot   7.27 mV                 -3.87 mV
=======  ======================  ======================

At an outer threshold the four quad devices see four different gates, and the threshold is independent of the common modes only while each device's current is linear in its gate voltage. Any curvature, from mobility falling with gate drive or from the device with the lowest gate nearing saturation, moves the threshold by about twice the common-mode difference times the threshold times the curvature over the slope, so 50 mV and 133 mV give 6 mV when that ratio is 0.45 per volt. The middle slice, whose references are equal, does not move. The sweep's base candidate (quad 5/0.8 um, latch devices of the first cut) gives 0.35 and 3.87 mV at tt and 0 and 3.40 mV at ff_hot on the schematic (a scratch copy with those sizes, ``signoff sim signoff/slicer.toml threshold --corner tt,ff_hot --schematic``). The wider latch devices that brought the offset down draw more current from node A, which rises closer to the edge of triode of the device with the lowest gate, so the move grows. Node A lower by a wider quad raises the offset (R14 in the design review), so the two rows pull against each other in this topology, and the common_mode_move rows stay in the pending list with these figures.

At the landed sizes on the guarded drawing the slicer's sign-off in the ``.ci/run`` named in the datasheet gives these moves of the upper slice's threshold. The rows are met at tt, ss_cold and ss_hot and miss at ff_hot alone, so they stay in the pending list with the ff_hot figure.

=======  ======================  ======================
Corner   Input common mode 0.95  Input common mode 1.05
=======  ======================  ======================
tt       3.87 mV                 -0.23 mV
ss_cold  4.69 mV                 0.12 mV
ss_hot   -1.29 mV                2.58 mV
ff_hot   5.98 mV                 -2.23 mV
=======  ======================  ======================

Offset of one drawing
---------------------

Three drawings with light_clock's sizes and wiring within 1 fF of each other gave a sigma of 8.63, 9.32 and 9.35 mV (the sweep), 10.99, 8.54 and 9.73 mV and 7.74, 10.87 and 9.84 mV (the riser trial and the kept drawing of the layout note) for the upper, middle and lower slices. Less than 1 fF cannot move a sigma by 2 mV, so we read the spread as the sampling error of 30 samples: extraction splits every device into its drawn fingers and names them anew with each drawing, so each drawing gets draws of its own from the same seeds. One slice's sigma is known to about 2 mV from one run, and the three slices of one run are three such figures. The kit's mismatch factor also grows as a finger narrows, which the schematic's single device does not see.

Schematic as drawn against the extracted bank
---------------------------------------------

The schematic wrote each MOSFET of the comparator as one wide instance while the layout draws two to four fingers, so the schematic and the extracted bank simulated different devices (design review, R26). It now writes every MOSFET as its drawn fingers, one instance a finger with the area and perimeter of its drawn source and drain. We compared three views at the present sizes: the schematic as written before the fingers, the schematic as drawn and the extracted bank. The delay is the worst of the delay bench's six edges at ss_hot, and the offset the sigma of 30 mismatch samples at tt.

===========================  ====================  ==========  ===========  ==========  =====================
View                         Delay at ss_hot (ns)  Upper (mV)  Middle (mV)  Lower (mV)  Rms of the three (mV)
===========================  ====================  ==========  ===========  ==========  =====================
Schematic as written before  1.574                 7.10        7.78         8.12        7.68
Schematic as drawn           1.620                 8.95        8.73         12.23       10.10
Extracted bank               1.933                 7.74        10.87        9.84        9.57
===========================  ====================  ==========  ===========  ==========  =====================

The first view ran in a copy of the project at commit 9e070cb, the other two at the commit that adds this note. Each delay is ``signoff sim signoff/slicer.toml delay --corner ss_hot`` and each offset ``signoff sim signoff/slicer.toml offset --corner tt --samples 30 -j 1``, both with ``--schematic`` for the schematic views, written to /tmp/runs/model/delay_before, delay_drawn and delay_extracted and to offset_before, offset_drawn and offset_extracted. The samples have fixed seeds, and the first and third views repeat the figures of the design review's R26 to the digit. The review's scratch copy, with its own writing of the fingers, gave 1.648 ns and other samples for the middle view. Every writing of the fingers draws its own mismatch, so its samples differ.

Of the 0.359 ns between the schematic as written and the extracted bank, the devices take 0.046 ns and the wiring 0.313 ns, so the drawn wiring is still the delay's problem (design review, R28). For the offset the shares are the other way round. The fingers alone take the rms of the three slices from 7.68 to 10.10 mV, and the extracted bank's 9.57 mV lies within what one 30-sample run knows of a sigma, about 13%, so the devices carry the whole rise and the wiring's share cannot be told from these runs. The contribution table agrees: its estimate at tt rises by 22% from single devices to drawn fingers (offset contribution note), and the measured rms by 31%. Sizing from the schematic now starts from the devices that the extraction has.

Trim element trial, capacitive cells on node A
----------------------------------------------

The offset trim (architecture, Offset trim) has two candidate elements, and each gets a short trial on the schematic written as drawn before anything is drawn. This note records the capacitive one. Each cell is a pfet_01v8 whose gate is node A (a_left or a_right of lg_comparator), whose source and drain are tied and driven between vdd and vss by an inverter of two transistors with a DC source at its input, and whose well is at vdd. Node A sits between 0 and 0.25 V, so the channel under the gate is inverted when the source and drain are at vdd (the cell is on) and absent when they are at vss (off).

``benches/trim_trial.py`` (``make trim_trial``) writes each variant of lg_comparator, with its cells in every slice, into its own scratch copy of the project under /tmp/runs/trial, and runs each bench there through ``signoff sim ... --schematic`` with its own --out, so the product's files do not change. Every figure of this note comes from the schematic written as drawn, which has no wiring, and the runs are listed at the end with their commands. Thresholds come from the bank_offset bench with no mismatch, the cheapest bench that prints the middle slice's threshold: it bisects that slice alone, to 29 uV. The capnodes figures for node A (2.26 mV/fF at ss_cold, 5.2 mV/fF at ff_hot) belong to the extracted bank, whose node A carries 11.76 fF of wiring, so we calibrated the schematic's node A with an ideal 1 fF capacitor on a_left in the same bench.

We tried one cell on a_left of every slice at the kit's minimum, 0.42/0.15 um, and one of 0.42/0.5 um, which keeps the width and with it the overlap and fringe. A cell's step is the middle slice's threshold with the cell on less its threshold with the cell off, and a negative step means that a load on a_left lowers the threshold. The array puts six binary-weighted bits of minimum cells on each node A of every slice: bit k is 2^k cells that share one inverter at the kit's minimum, 63 cells a node, and the midpoint code has every cell off. Six bits is the least that covers 39 mV at ss_cold with the minimum cell's step. We set codes on a_left alone, since a_right gives the same moves with the sign turned.

=========================================  ==============  ==============  ========  ====
Figure                                     tt              ss_cold         ff_hot    Run
=========================================  ==============  ==============  ========  ====
Step of one 0.42/0.15 um cell, mV          -1.523          -1.055          -2.109    A
Range, code 63 on a_left, mV               not run         -51.33          not run   C
Fixed load of the array on one node A, fF  12.69           12.22           not run   C
Upper slice sigma, without the array, mV   7.17            not run         not run   E
Upper slice sigma, with the array, mV      7.92            not run         not run   E
Middle slice sigma, without the array, mV  7.05            not run         not run   E
Middle slice sigma, with the array, mV     9.80            not run         not run   E
Lower slice sigma, without the array, mV   10.30           not run         not run   E
Lower slice sigma, with the array, mV      10.27           not run         not run   E
Delay without the array, ns                1.323           1.621           not run   D
Delay with the array, ns                   1.302           1.615           not run   D
=========================================  ==============  ==============  ========  ====

The sigmas are over 30 mismatch samples with fixed seeds, and the delay is the worst of the delay bench's six edges. With every cell off the array leaves the middle slice's threshold where it was without cells, to the bench's resolution, at tt and at ss_cold (run C). At ss_hot, where the delay row binds, the worst edge is 1.732 ns without the array and 1.723 ns with it (run D).

The switched capacitance of a cell is its step over the shift that 1 fF gives, and a load when off is the shift from the slice without cells to the slice with them off, over the same shift.

===================================  ========  ========  ====
Figure                               tt        ss_cold   Run
===================================  ========  ========  ====
Shift for 1 fF on a_left, mV         -4.219    -2.695    A
0.42/0.15 um cell, switched, fF      0.361     0.391     A
0.42/0.15 um cell, off, fF           0.194     0.174     A
0.42/0.5 um cell, step, mV           -5.742    -3.633    A
0.42/0.5 um cell, switched, fF       1.361     1.348     A
0.42/0.5 um cell, off, fF            0.306     0.304     A
===================================  ========  ========  ====

At ff_hot the 1 fF load shifts the threshold by -5.625 mV and the minimum cell switches 0.375 fF and leaves 0.187 fF when off (run A). The kit's model gives the same capacitances. The trim_cell bench (run B) reads a cell's gate capacitance from the imaginary part of its gate current at 1 MHz, with the gate at 0, 0.125 and 0.25 V, the source and drain at vss or vdd and the well at vdd. Each entry is the range over the three gate levels, in fF.

===================  ==============  ==============
Cell                 tt              ss_cold
===================  ==============  ==============
0.42/0.15 um, off    0.186 to 0.189  0.180 to 0.185
0.42/0.15 um, on     0.565 to 0.568  0.556 to 0.563
0.42/0.5 um, off     0.297 to 0.309  0.304 to 0.320
0.42/0.5 um, on      1.654 to 1.675  1.622 to 1.663
===================  ==============  ==============

A cell when off keeps close to twice the 0.1 fF that the plan assumed. The longer cell switches 3.5 to 3.8 times the capacitance of the minimum one for 1.6 to 1.75 times its load when off, so coarse bits of long cells would carry less fixed load for their range.

At tt the full code was not run, since codes 31 and 32, either side of the top bit's carry, already move the threshold by more than the bench's 60 mV bracket together. Those two codes are where a binary array is least monotonic. We ran them with the inverters at the kit's minimum and again with each bit's inverter scaled with its cell count (run C), and give the threshold's move from the midpoint code in mV.

=====================  ==========  ==========  ===============  ===============
Inverters              31 at tt    32 at tt    31 at ss_cold    32 at ss_cold
=====================  ==========  ==========  ===============  ===============
kit minimum            -44.53      -35.27      -28.24           -22.03
scaled with the bit    -57.07      -58.95      -37.38           -38.67
=====================  ==========  ==========  ===============  ===============

With minimum inverters code 32 lies 9.26 mV at tt and 6.21 mV at ss_cold above code 31, so the code steps backwards at the carry by several times the 2 mV bound. The 31 cells of the lower bits move the threshold by 1.44 mV a cell at tt and the 32 cells of the top bit, which share one minimum inverter, by 1.10 mV a cell. With scaled inverters code 32 lies 1.88 mV at tt and 1.29 mV at ss_cold below code 31, the direction of a cell's step, and both codes move the threshold further. The cells' source and drain therefore follow node A through a minimum inverter, more so as the bit grows, and an array needs inverters sized with their bits. The midpoint code with scaled inverters leaves the threshold where it was without cells, as with minimum ones, so the scaled rows hold from either midpoint.

What the figures say against each bound:

* Step, at most 2 mV at every corner and monotonic. The kit's minimum cell, the smallest the kit allows, meets the bound at tt and ss_cold and misses it at ff_hot on the schematic. The schematic's node A has no wiring and moves more for 1 fF than the extracted bank's, and with the cell's switched capacitance at ff_hot the extracted bank would sit just under 2 mV, which no run here has checked. With minimum inverters the array is not monotonic at the top bit's carry, and with inverters scaled with their bits it is, at both corners.
* Range, at least 39 mV at ss_cold. The full code on a_left, with minimum inverters, meets 39 mV on the schematic at ss_cold with 12 mV to spare. The extracted node A, with its wiring, moves less for 1 fF than the schematic's, and the array's own fixed load lowers what each cell gives (0.91 mV a cell for code 31 at ss_cold, against the lone cell's step), so the drawn bank's range would be smaller, and whether it still covers 39 mV needs the extracted run.
* Fixed load, node A's wiring and cells within 10 fF. The array's 63 cells alone add more than 10 fF to one node A before any wiring, and with node A's drawn wiring the node would carry about 24 fF. The bound is missed by more than twice, and node A's wiring already misses it without cells.
* Untrimmed rows no worse at the midpoint code. The array does not slow the delay bench at tt, ss_cold or ss_hot, where the worst edge is 0.021, 0.006 and 0.009 ns faster with it (run D), and the same runs give a glitch margin at ss_cold of 0.2071 V without the array and 0.2078 V with it. At tt the array raises the middle slice's sigma by 2.75 mV and the upper slice's by 0.75 mV, and leaves the lower slice's where it was. One 30-sample sigma is known to about 13% (Schematic as drawn against the extracted bank), and the added devices change every device's draws, so the two runs are different samples. The middle slice's rise is a little under twice the standard error of the difference of two such runs, so it points the way that node A's load is expected to push the offset (design review, R33) without settling it, and on these runs the rule that the untrimmed offset be no worse is not shown to hold. The ss_cold offset runs, with and without the array, were not run.

The runs, each in its variant's copy /tmp/runs/trial/VARIANT/project and each the command of one step of ``python3 benches/trim_trial.py``, whose ``--report`` prints every figure above from the folders:

* A, ``signoff sim signoff/bank.toml bank_offset --corner tt,ss_cold,ff_hot --schematic --out /tmp/runs/trial/VARIANT/bank_offset_tt_ss_cold_ff_hot --samples 0 -j 2`` for the variants reference (no cells), known_load (1 fF), minimum_on and minimum_off, and the same at tt,ss_cold into bank_offset_tt_ss_cold for long_on and long_off.
* B, ``signoff sim benches/trim.toml trim_cell --corner tt,ss_cold --schematic --out /tmp/runs/trial/reference/trim_cell_tt_ss_cold -j 2``.
* C, bank_offset as in A at tt,ss_cold for array_left (the array on a_left alone, all off), array_midpoint, array_lower (code 31), array_top (code 32), array_midpoint_scaled, array_lower_scaled and array_top_scaled, and at ss_cold alone, without -j, for array_full (code 63).
* D, ``signoff sim signoff/slicer.toml delay --corner tt,ss_cold --schematic --out /tmp/runs/trial/VARIANT/delay_tt_ss_cold -j 2`` for reference and array_midpoint, and the same at ss_hot alone into delay_ss_hot.
* E, ``signoff sim signoff/slicer.toml offset --corner tt --schematic --out /tmp/runs/trial/VARIANT/offset_tt --samples 30 -j 2`` for reference and array_midpoint.

Trim element trial, reference trim
----------------------------------

The second candidate moves each slice's references instead of loading a latch node. The ladder is cut into 90 equal sub-units of 13.33 mV, with tap_n, tap_c and tap_p on nodes 70, 75 and 80. Each slice's refp is picked from eight fine taps, 1.667 mV apart, on a string across the sub-unit above its tap, and its refn from eight ladder nodes, 13.33 mV apart, from 53.3 mV above its tap to 40 mV below. PMOS trees make both picks, and a slice's threshold then moves by its 6-bit code less 32 in fine steps. The trees carry no current, so at code 32 the references sit on their taps. The trial ran the middle slice's threshold at codes 0, 32, 33 and 63 with ``signoff sim signoff/slicer.toml threshold --corner C --schematic -j 1 --at code_middle=0,32,33,63``, the offset with ``offset --corner tt --schematic --samples 30 -j 2`` and the delay with ``delay --corner tt,ss_cold --schematic -j 1``, all on the schematic written as drawn, in /tmp/runs/ref. The tt runs used the first cut (commit 79fec14, 4 um switches, 0.2 pF on each reference, 10 kOhm fine units), and the ss_cold threshold run the cut after it (commit 5205fe1, 0.5 pF).

=================================================  ==================  ==============
Figure                                             tt                  ss_cold
=================================================  ==================  ==============
Step, code 32 to 33, middle slice, mV              1.758               1.641
Range from code 32, codes 0 and 63, mV             -53.32, +51.80      -53.09, +51.33
Load added to a latch node                         none                none
Upper, middle, lower sigma at code 32, mV          8.11, 7.81, 6.69    not run
Delay at code 32, worst of six edges, ns           1.328               1.622
Glitch margin at code 32, V                        0.372               0.206
=================================================  ==================  ==============

Without the trim the same schematic gives 7.17, 7.05 and 10.30 mV and 1.323 and 1.621 ns (the capacitive trial above, runs E and D). The trim adds devices that draw mismatch of their own, so the samples of the bank differ from those without it: the rms of the three sigmas is 7.56 mV with the trim and 8.31 mV without, within what one 30-sample run knows. The offset at ss_cold with the trim was not run, for time.

Choice of the trim element
--------------------------

We chose the reference trim. Its step is a ratio of the ladder's resistors and so the same at every corner, 1.64 to 1.76 mV on the transistors, and its range of -53.3 to +51.7 mV covers four times the largest untrimmed sigma, 49.6 mV at ss_hot, at every corner. It adds nothing to the latch's nodes, so the delay and offset at code 32 are those of the bank without it. The node A cells miss three bounds in their own trial: the minimum cell steps 2.1 mV at ff_hot, and an array for 39 mV at ss_cold leaves about 12 fF on a node A whose drawn wiring, 11.76 fF, already exceeds its 10 fF budget (design review, R33).

The reference trim has two costs. Each reference now sits behind a tree of switches, through which a decision's kickback moves it, and the trim adds 224 transistors to the slicer, which triples the time of every transient of the whole slicer (below).

Trim design failures
--------------------

* With 1 um switches and 0.2 pF on each reference, the threshold bench on the extracted bank gave the outer slices +0.89 and -0.99 mV of threshold error at tt, against the 1 mV row. The outer slices' two references sit 133 mV apart and take unequal kickback, and the trees' resistance turns that into a shift. 4 um switches gave +0.54 and -0.63 mV, and 0.5 pF on each reference -0.17 and +0.07 mV. At 1 pF it turned to -0.52 and +0.42 mV, since the slower recovery carries one decision's kick into the next.
* With 4 um switches and 10 kOhm fine units, a reference moved by about 0.9 mV after each decision, so a clocked slice's threshold followed its last decisions. The search, which counts votes over clocked periods, then stopped about a code short of the threshold that the single-evaluation bisection finds, and every trim row missed at tt. 16 um switches and 2.5 kOhm fine units let a reference recover within a period. The lower strings draw more current around their sub-units, so those sub-units are lengthened until every ladder node sits where it would with no string.
* The outer slices calibrate on a string whose taps lie half a fine step below the normal fine taps, so a search that ends just below zero leaves the code centred in normal use. The middle slice's references never move, so its residual lies within one step below zero.
* The ripple row's shift rose from 0.25 to 2.25 mV at tt and ss_cold with the trim in place (the slicer's sign-off of the first ``.ci/run`` on commit af6e9e0), within its 4 mV limit. We have not run a bench that separates the path. The likeliest is the switches' wells, which sit at vdd and reach the references through the 16 um switches' junctions. NMOS switches would need a gate above vdd at ss_cold, and smaller switches bring back the kickback's memory (above).
* The middle slice's trim residual misses in 6 of 30 samples at tt, by up to 0.16 step (same run). Its references never move, so calibration gives its code no half step, and the little that its references still move with each decision takes its residual past one step below zero. A half-step set for its fine taps in calibration, 16 more switches, is the next attempt and has not been tried.
* The trim's 148 switches and 76 inverter transistors make each transient of the whole slicer about 3.2 times as long per time point: the delay bench's last transient at tt on the schematic took 36.4 s against 11.5 s with the same 9364 time points (ngspice's rusage). The switches take about 18 s of the 25 s added and the inverters about 7 s.
