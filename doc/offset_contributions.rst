Offset contributions of one slice
=================================

The middle slice has refp and refn both on tap_c, so its nominal threshold is 0 mV and the threshold error of a single device shows directly. For each of its twelve MOSFETs we record how far the slice threshold moves when that device's threshold moves by 1 mV, and what that gives with the kit's mismatch coefficients. The schematic writes every MOSFET as its drawn fingers, one instance a finger, so the table is kept for the schematic as drawn at two corners. The shifts come from ``benches/contributions.sp`` on the schematic with the sizes in ``circuits/`` at the commit that adds these tables, with no mismatch. The tt run is ``make contributions RUNS=/tmp/runs/model`` (1.8 V, 27 C), which writes /tmp/runs/model/contributions_tt, and the ss_hot run is ``make contributions CORNER=ss_hot RUNS=/tmp/runs/model`` (1.62 V, 85 C), which writes /tmp/runs/model/contributions_ss_hot. Neither is part of CI.

Method
------

The kit applies threshold mismatch as an addition to the instance parameter delvto, and each finger draws its own. The bench therefore alters delvto of every finger of one device of ``x1.xbank.xmiddle`` together and leaves every other device alone. NMOS devices take +1 mV and PMOS devices -1 mV, since delvto adds to a negative vth0 in a PMOS. In both cases the magnitude of the threshold grows by 1 mV. Before each bisection the bench reads the threshold of every finger of the altered device and of its mirror partner at the operating point, and stops unless each finger of the device moved by 1 mV within 0.01 mV and no finger of the partner moved by more than 1 uV. The device's step is the mean over its fingers. In both runs every finger moved by 1.000 mV and no partner moved. The finger lists of the bench follow the schematic, which a known-answer test holds them to.

Each trial is one evaluation from the reset state after a held 0, with the input applied through 50 ohm at a common mode of 1.0 V. A trial counts only when outp and outn differ by more than vdd/2 while the latch line is still high. A window that does not hold both decisions stops the run. Twelve steps over plus or minus 20 mV give 9.8 uV of resolution. A trial that is undecided once the bracket is narrower than 0.1 mV ends that device's search at the trial, and the bench prints how many searches ended so: none at tt and one at ss_hot. An undecided trial in a wider bracket stops the run. The window is set 0.37 mV off centre, because a trial exactly on the threshold of the mismatch-free slice never decides. The unaltered slice sits at +0.004 mV at both corners.

Results
-------

The Vt sigma of one finger is the kit's coefficient over the square root of its W L (3.356 mV um for nfet_01v8, 5.856 mV um for pfet_01v8, 10.89 mV um for pfet_01v8_lvt). For nfet_01v8 the kit multiplies it by the geometry factor (0.992 + 0.064/L)(0.965 + 0.245/W)(0.999 + 0.056/(W L)) of the finger's own W and L, so narrow fingers match worse than one wide device of the same area. The kit applies no such factor to the PMOS devices. A device of n equal fingers moves by the mean of their draws, so its Vt sigma is the finger's over the square root of n. The input sigma is the shift times the Vt sigma.

======  =============  =============  =============  ===================  ======================  =======================  ==========================
Device  Type           Fingers (um)   Vt sigma (mV)  Shift at tt (mV/mV)  Input sigma at tt (mV)  Shift at ss_hot (mV/mV)  Input sigma at ss_hot (mV)
======  =============  =============  =============  ===================  ======================  =======================  ==========================
M1      nfet_01v8      2 x 2.5/0.8    1.96           +1.025               2.01                    +1.045                   2.05
M2      nfet_01v8      2 x 2.5/0.8    1.96           +1.025               2.01                    +1.045                   2.05
M3      nfet_01v8      2 x 2.5/0.8    1.96           -1.035               2.03                    -1.055                   2.07
M4      nfet_01v8      2 x 2.5/0.8    1.96           -1.035               2.03                    -1.055                   2.07
M5      nfet_01v8      4 x 4.25/0.35  1.71           +2.549               4.37                    +4.404                   7.55
M6      nfet_01v8      4 x 4.25/0.35  1.71           -2.559               4.38                    -4.414                   7.56
M7      nfet_01v8      4 x 2.5/0.15   4.75           +0.830               3.94                    +1.748                   8.29
M8      nfet_01v8      4 x 2.5/0.15   4.75           -0.840               3.99                    -1.758                   8.34
M9      pfet_01v8      4 x 2.25/0.15  5.04           -0.049               0.25                    -0.078                   0.39
M10     pfet_01v8_lvt  4 x 3.625/0.4  4.52           -0.605               2.74                    -0.869                   3.93
M11     pfet_01v8_lvt  4 x 3.625/0.4  4.52           +0.605               2.74                    +0.864                   3.91
M12     pfet_01v8      4 x 2.25/0.15  5.04           +0.039               0.20                    +0.068                   0.34
======  =============  =============  =============  ===================  ======================  =======================  ==========================

The root sum of squares is 10.06 mV at tt and 17.34 mV at ss_hot. Over 30 mismatch samples at tt the offset bench gives 8.73 mV for the middle slice on the schematic as drawn (design notes, Schematic as drawn against the extracted bank), 13% below the estimate, which is about what one 30-sample run knows of a sigma. The estimate leaves out the output MIMs and the ladder.

========  ===========  ======================  ===============  ==========================
Group     Share at tt  Group sigma at tt (mV)  Share at ss_hot  Group sigma at ss_hot (mV)
========  ===========  ======================  ===============  ==========================
M5, M6    37.9%        6.19                    38.0%            10.69
M7, M8    31.0%        5.60                    46.0%            11.76
M1 to M4  16.2%        4.05                    5.7%             4.12
M10, M11  14.8%        3.87                    10.2%            5.54
M9, M12   0.1%         0.32                    0.1%             0.52
========  ===========  ======================  ===============  ==========================

Reading
-------

Written as single devices, the same sizes gave 2.19 mV per mV for M5 and M6, 0.65 for M7 and M8 and 0.61 for M10 and M11 at tt, and 3.91, 1.45 and 0.83 at ss_hot (design review, R27). Written as drawn fingers, M5 and M6 reach the input with 2.55 at tt and 4.40 at ss_hot, and M7 and M8 with 0.83 and 1.75, while the quad and the PMOS pair hardly move. The fingers carry less current than one wide device at the same bias (tool notes, ngspice), and node A sits lower at the slope instant, 209.1 against 225.1 mV in the middle slice at tt on the schematic (``signoff sim signoff/slicer.toml headroom --corner tt --schematic`` in this tree and in a copy at the single devices, --out /tmp/runs/model/headroom_drawn_schematic and headroom_before_schematic). The quad's Gm2 falls with node A, so every latch device's gain to the input rises. The narrow fingers of the switches also raise their Vt sigma from 3.99 to 4.75 mV through the kit's geometry factor. Together they take the estimate at tt from 8.23 to 10.06 mV.

At ss_hot the latch devices reach the input with 1.4 to 2.1 times their tt gain, and the 2.5/0.15 um fingers of M7 and M8 become the largest group, close to half the variance. A longer switch of the same width lowers its Vt sigma, by its area and by the kit's factor for short fingers, at some cost in delay, so it remains the first candidate for the offset rows at both corners. The quad refers to the input with a gain close to 1 at both corners, as its triode operation predicts. The reset switches hardly matter, since they are off through the evaluation.

At the landed sizes
-------------------

The landed sizes lengthen M7 and M8 to 10/0.4 um (design notes, Sizing). We ran the bench again on the schematic as drawn with those sizes, ``make contributions RUNS=/tmp/runs/final`` and ``make contributions CORNER=ss_hot RUNS=/tmp/runs/final``. The unaltered slice sits at +0.004 mV at tt and -0.001 mV at ss_hot. At ss_hot nine of the twelve searches ended at an undecided trial inside the last 0.1 mV, so the ss_hot shifts are known to about 0.1 mV per mV, and the reset switches read zero there.

======  =============  =============  =============  ===================  ======================  =======================  ==========================
Device  Type           Fingers (um)   Vt sigma (mV)  Shift at tt (mV/mV)  Input sigma at tt (mV)  Shift at ss_hot (mV/mV)  Input sigma at ss_hot (mV)
======  =============  =============  =============  ===================  ======================  =======================  ==========================
M1      nfet_01v8      2 x 2.5/0.8    1.96           +1.025               2.01                    +1.050                   2.06
M2      nfet_01v8      2 x 2.5/0.8    1.96           +1.025               2.01                    +1.050                   2.06
M3      nfet_01v8      2 x 2.5/0.8    1.96           -1.035               2.03                    -1.050                   2.06
M4      nfet_01v8      2 x 2.5/0.8    1.96           -1.035               2.03                    -1.050                   2.06
M5      nfet_01v8      4 x 4.25/0.35  1.71           +2.012               3.45                    +3.281                   5.62
M6      nfet_01v8      4 x 4.25/0.35  1.71           -2.022               3.46                    -3.272                   5.61
M7      nfet_01v8      4 x 2.5/0.4    2.17           +0.908               1.97                    +1.826                   3.96
M8      nfet_01v8      4 x 2.5/0.4    2.17           -0.908               1.97                    -1.826                   3.96
M9      pfet_01v8      4 x 2.25/0.15  5.04           +0.010               0.05                    0                        0
M10     pfet_01v8_lvt  4 x 3.625/0.4  4.52           -0.586               2.65                    -0.859                   3.89
M11     pfet_01v8_lvt  4 x 3.625/0.4  4.52           +0.576               2.61                    +0.859                   3.89
M12     pfet_01v8      4 x 2.25/0.15  5.04           -0.010               0.05                    0                        0
======  =============  =============  =============  ===================  ======================  =======================  ==========================

The root sum of squares is 7.86 mV at tt and 11.90 mV at ss_hot, against 10.06 and 17.34 mV at the start sizes.

========  ===========  ======================  ===============  ==========================
Group     Share at tt  Group sigma at tt (mV)  Share at ss_hot  Group sigma at ss_hot (mV)
========  ===========  ======================  ===============  ==========================
M5, M6    38.6%        4.89                    44.5%            7.94
M1 to M4  26.5%        4.05                    12.0%            4.12
M10, M11  22.3%        3.72                    21.3%            5.50
M7, M8    12.5%        2.78                    22.1%            5.60
M9, M12   0.0%         0.07                    0.0%             0
========  ===========  ======================  ===============  ==========================

The longer switches cut their own Vt sigma from 4.75 to 2.17 mV and their share at ss_hot from 46% to 22%. They also lowered the gain of M5 and M6 to the input, from 2.55 to 2.01 at tt and from 4.40 to 3.28 at ss_hot. M5 and M6 are now the largest group at both corners, and the quad a quarter of the variance at tt, so the next step would be a longer M5 and M6, which the sweep found costs 0.09 ns at 0.42 um against the 0.04 ns left to the delay row at ss_hot.
