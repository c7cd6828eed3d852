Offset contributions of one slice
=================================

The middle slice has refp and refn both on tap_c, so its nominal threshold is 0 mV and the threshold error of a single device shows directly. For each of its twelve MOSFETs we record how far the slice threshold moves when that device's threshold moves by 1 mV, and what that gives with the kit's mismatch coefficients. The shifts come from one run of ``benches/contributions.sp`` on the schematic at tt (1.8 V, 27 C, no mismatch), started by ``signoff sim benches/sweeps.toml contributions --corner tt``. It is not part of CI.

Method
------

The kit applies threshold mismatch as an addition to the instance parameter delvto, so the bench alters delvto of one instance of ``x1.xbank.xmiddle`` and leaves every other device alone. NMOS devices take +1 mV and PMOS devices -1 mV, since delvto adds to a negative vth0 in a PMOS. In both cases the magnitude of the threshold grows by 1 mV. Before each bisection the bench reads the threshold of the altered device and of its mirror partner at the operating point. The altered device moved by 1.000 mV in every case and its partner did not move.

Each trial is one evaluation from the reset state after a held 0, with the input applied through 50 ohm at a common mode of 1.0 V. A trial counts only when outp and outn differ by more than vdd/2 while the latch line is still high. An undecided trial or a window that does not hold both decisions stops the run. Twelve steps over plus or minus 20 mV give 9.8 uV of resolution. The window is set 0.37 mV off centre, because a trial exactly on the threshold of the mismatch-free slice never decides. The unaltered slice sits at +0.004 mV.

Results
-------

The Vt sigma is the kit's coefficient over the square root of W L (3.356 mV um for nfet_01v8, 5.856 mV um for pfet_01v8, 10.89 mV um for pfet_01v8_lvt). For nfet_01v8 the kit multiplies it by the geometry factor (0.992 + 0.064/L)(0.965 + 0.245/W)(0.999 + 0.056/(W L)). The kit applies no such factor to the PMOS devices. The input sigma is the shift times the Vt sigma.

======  =============  ==========  =============  =============  ================
Device  Type           W/L (um)    Shift (mV/mV)  Vt sigma (mV)  Input sigma (mV)
======  =============  ==========  =============  =============  ================
M1      nfet_01v8      10/0.8      +1.045         1.27           1.32
M2      nfet_01v8      10/0.8      +1.045         1.27           1.32
M3      nfet_01v8      10/0.8      -1.055         1.27           1.34
M4      nfet_01v8      10/0.8      -1.055         1.27           1.34
M5      nfet_01v8      8/0.5       +4.453         1.90           8.44
M6      nfet_01v8      8/0.5       -4.463         1.90           8.46
M7      nfet_01v8      14/0.5      +2.686         1.41           3.78
M8      nfet_01v8      14/0.5      -2.695         1.41           3.79
M9      pfet_01v8      4.5/0.15    +0.068         7.13           0.49
M10     pfet_01v8_lvt  8/0.35      -0.840         6.51           5.47
M11     pfet_01v8_lvt  8/0.35      +0.830         6.51           5.40
M12     pfet_01v8      4.5/0.15    -0.078         7.13           0.56
======  =============  ==========  =============  =============  ================

The root sum of squares is 15.4 mV. The offset bench measures 14.4 mV of sigma for the same slice over 30 mismatch samples at tt, so the small-signal estimate is close.

=================  ============  =================
Group              Share         Group sigma (mV)
=================  ============  =================
M5, M6             60.0%         11.95
M10, M11           24.8%         7.68
M7, M8             12.0%         5.35
M1 to M4           3.0%          2.66
M9, M12            0.2%          0.74
=================  ============  =================

The latch NMOS M5 and M6 are amplified most. Once the outputs fall, M5 limits the branch current and the quad acts as its degeneration, so a threshold error of M5 competes with the quad's Gm2 at a gain near G_A/Gm2. The switches M7 and M8 limit the current earlier and are amplified less. The quad refers to the input with a gain close to 1, as its triode operation predicts. The reset switches hardly matter, since they are off through the evaluation.
