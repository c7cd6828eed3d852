Offset contributions of one slice
=================================

The middle slice has refp and refn both on tap_c, so its nominal threshold is 0 mV and the threshold error of a single device shows directly. For each of its twelve MOSFETs we record how far the slice threshold moves when that device's threshold moves by 1 mV, and what that gives with the kit's mismatch coefficients. The shifts come from one run of ``benches/contributions.sp`` on the schematic at tt (1.8 V, 27 C, no mismatch) with the sizes in ``circuits/`` at the commit that adds this table, started by ``make contributions RUNS=/tmp/runs/sizing/final2``, which runs ``signoff sim benches/sweeps.toml contributions --corner tt --schematic``. It is not part of CI.

Method
------

The kit applies threshold mismatch as an addition to the instance parameter delvto, so the bench alters delvto of one instance of ``x1.xbank.xmiddle`` and leaves every other device alone. NMOS devices take +1 mV and PMOS devices -1 mV, since delvto adds to a negative vth0 in a PMOS. In both cases the magnitude of the threshold grows by 1 mV. Before each bisection the bench reads the threshold of the altered device and of its mirror partner at the operating point. The altered device moved by 1.000 mV in every case and its partner did not move.

Each trial is one evaluation from the reset state after a held 0, with the input applied through 50 ohm at a common mode of 1.0 V. A trial counts only when outp and outn differ by more than vdd/2 while the latch line is still high. A window that does not hold both decisions stops the run. Twelve steps over plus or minus 20 mV give 9.8 uV of resolution. A trial that is undecided once the bracket is narrower than 0.1 mV ends that device's search at the trial, and the bench prints how many searches ended so. In this run none did. An undecided trial in a wider bracket stops the run. The window is set 0.37 mV off centre, because a trial exactly on the threshold of the mismatch-free slice never decides. The unaltered slice sits at +0.004 mV.

Results
-------

The Vt sigma is the kit's coefficient over the square root of W L (3.356 mV um for nfet_01v8, 5.856 mV um for pfet_01v8, 10.89 mV um for pfet_01v8_lvt). For nfet_01v8 the kit multiplies it by the geometry factor (0.992 + 0.064/L)(0.965 + 0.245/W)(0.999 + 0.056/(W L)). The kit applies no such factor to the PMOS devices. The input sigma is the shift times the Vt sigma.

======  =============  ==========  =============  =============  ================
Device  Type           W/L (um)    Shift (mV/mV)  Vt sigma (mV)  Input sigma (mV)
======  =============  ==========  =============  =============  ================
M1      nfet_01v8      5/0.8       +1.025         1.85           1.89
M2      nfet_01v8      5/0.8       +1.025         1.85           1.89
M3      nfet_01v8      5/0.8       -1.035         1.85           1.91
M4      nfet_01v8      5/0.8       -1.035         1.85           1.91
M5      nfet_01v8      17/0.5      +2.090         1.27           2.65
M6      nfet_01v8      17/0.5      -2.100         1.27           2.67
M7      nfet_01v8      14/0.5      +0.625         1.41           0.88
M8      nfet_01v8      14/0.5      -0.635         1.41           0.89
M9      pfet_01v8      9/0.15      +0.029         5.04           0.15
M10     pfet_01v8_lvt  14.5/0.4    -0.625         4.52           2.83
M11     pfet_01v8_lvt  14.5/0.4    +0.615         4.52           2.78
M12     pfet_01v8      9/0.15      -0.029         5.04           0.15
======  =============  ==========  =============  =============  ================

The root sum of squares is 6.78 mV. The offset bench measures 6.05 mV of sigma for the same slice over 30 mismatch samples at tt (sizing sweep, candidate latch_fall), so the small-signal estimate is close. The estimate leaves out the output MIMs and the ladder.

=================  ============  =================
Group              Share         Group sigma (mV)
=================  ============  =================
M10, M11           34.2%         3.97
M1 to M4           31.5%         3.81
M5, M6             30.8%         3.76
M7, M8             3.4%          1.25
M9, M12            0.1%          0.21
=================  ============  =================

With the first cut's 10/0.8 um quad, M5 and M6 reached the input with 4.45 mV per mV and took 60% of the variance. The 5/0.8 um quad raises node A, which brings that gain down to 2.1, and M5 and M6 are twice as wide. The three large groups now share the variance about equally, so no single device offers a large step.

The latch NMOS M5 and M6 are still amplified most. Once the outputs fall, M5 limits the branch current and the quad acts as its degeneration, so a threshold error of M5 competes with the quad's Gm2 at a gain near G_A/Gm2. The switches M7 and M8 limit the current earlier and are amplified less. At 14/0.5 um they give 1.25 mV, 3.4% of the variance, so their share of the offset no longer needs a joint choice with the clock buffer. At 7/0.5 um the sweep put the middle slice 1.9 mV higher, so they do not shrink further. The quad refers to the input with a gain close to 1, as its triode operation predicts. The reset switches hardly matter, since they are off through the evaluation.
