Offset contributions of one slice
=================================

The middle slice has refp and refn both on tap_c, so its nominal threshold is 0 mV and the threshold error of a single device shows directly. For each of its twelve MOSFETs we record how far the slice threshold moves when that device's threshold moves by 1 mV, and what that gives with the kit's mismatch coefficients. The shifts come from one run of ``benches/contributions.sp`` on the schematic at tt (1.8 V, 27 C, no mismatch) with the sizes in ``circuits/`` at the commit that adds this table, started as ``signoff sim benches/sweeps.toml contributions --corner tt --schematic --out /tmp/runs/final/contributions``, the command of ``make contributions``. It is not part of CI.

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
M5      nfet_01v8      17/0.35     +2.188         1.60           3.49
M6      nfet_01v8      17/0.35     -2.197         1.60           3.51
M7      nfet_01v8      10/0.15     +0.645         3.99           2.57
M8      nfet_01v8      10/0.15     -0.654         3.99           2.61
M9      pfet_01v8      9/0.15      -0.039         5.04           0.20
M10     pfet_01v8_lvt  14.5/0.4    -0.615         4.52           2.78
M11     pfet_01v8_lvt  14.5/0.4    +0.605         4.52           2.74
M12     pfet_01v8      9/0.15      +0.029         5.04           0.15
======  =============  ==========  =============  =============  ================

The root sum of squares is 8.23 mV. The offset bench measures 9.32 mV of sigma for the same slice over 30 mismatch samples at tt on the drawn bank (sweep on the drawn bank, candidate light_clock), and 7.59 mV on the schematic with the same comparator and the former clock buffer (design notes, Resize on the drawn bank), so the small-signal estimate lies between them. The estimate leaves out the output MIMs and the ladder.

=================  ============  =================
Group              Share         Group sigma (mV)
=================  ============  =================
M5, M6             36.2%         4.95
M10, M11           22.5%         3.90
M1 to M4           21.4%         3.81
M7, M8             19.8%         3.66
M9, M12            0.1%          0.25
=================  ============  =================

With the first cut's 10/0.8 um quad, M5 and M6 reached the input with 4.45 mV per mV and took 60% of the variance. The 5/0.8 um quad raises node A, which brings that gain down to 2.2, and M5 and M6 are twice as wide. They are now 0.35 um long, which the delay row on the drawn bank needs, so they are again the largest group.

The switches M7 and M8 are 10/0.15 um for the same row and for power, and at 1.5 um^2 each they have become a group of their own, 19.8% of the variance against 3.4% at 14/0.5 um. Their gain to the input hardly moved with the size (0.63 to 0.65 mV per mV), so their share follows their area. A longer switch of the same width would take back part of it at some cost in delay, and is the next candidate for the offset rows. The quad refers to the input with a gain close to 1, as its triode operation predicts. The reset switches hardly matter, since they are off through the evaluation.
