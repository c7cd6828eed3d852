Threshold search
================

The offset bench finds each slice's threshold by bisection in a .control loop, and the search itself lives in ``benches/threshold_search.inc``, which the bench includes inside its loop. The bracket is plus or minus 60 mV around the nominal threshold. The search halves it until the threshold is known to within the resolution of 0.1 mV, which takes ten steps after the two bracket trials.

Undecided trials
----------------

A trial counts only when the outputs have parted by vdd/2 as latch falls back through 90% of vdd. Close to the threshold the latch cannot resolve the overdrive inside that window, so a trial there is undecided. The search then tries one resolution below and one above the undecided trial. When these decide -1 and +1, the threshold lies between them and the search ends at the undecided trial. When either does not, the first trial was undecided further than the resolution from the threshold, and the run fails, as does a bracket end that does not decide as it should.

Choice of resolution
--------------------

The resolution must be an overdrive that the comparator decides well inside the window at every corner. ``benches/overdrive.sp`` holds the middle slice without mismatch at a fixed input and prints the time from latch rising through 90% of vdd until the outputs part by vdd/2. The table comes from ``make overdrive`` on the schematic, with the sizes in ``circuits/`` at the commit that adds this note, and there both signs of each overdrive gave the same time to within 0.01 ps. The overdrive is measured from the nominal threshold, and on the extracted bank the middle slice's threshold sits 0.05 mV from it with no mismatch (threshold_error_middle), so there the two signs decide in different times, and the datasheet's overdrive plot, an earlier run on the extracted bank at tt, shows them parting below 1 mV. We have not repeated the table on the extracted bank.

=========  ========  ========  ========  ========  ========  ==========
Corner     3 mV      1 mV      0.1 mV    10 uV     3 uV      Window
=========  ========  ========  ========  ========  ========  ==========
tt         0.766 ns  0.875 ns  1.104 ns  1.334 ns  1.454 ns  2.441 ns
ss_cold    0.936 ns  1.078 ns  1.375 ns  1.673 ns  1.829 ns  2.435 ns
ss_hot     1.124 ns  1.277 ns  1.597 ns  1.918 ns  2.086 ns  2.415 ns
ff_hot     0.744 ns  0.846 ns  1.062 ns  1.277 ns  1.390 ns  2.443 ns
=========  ========  ========  ========  ========  ========  ==========

At ss_hot, the slowest corner, each tenfold fall of the overdrive costs about 0.32 ns. A 0.1 mV overdrive decides 0.82 ns before the window closes, so the resolution holds for any resizing that keeps that decision under 1.5 times its present time. The earlier search took 12 steps, so its last trial could fall within 0.03 mV of the threshold, which a slower latch could not resolve.

A slower latch
--------------

We repeated the runs on a scratch copy of the project with the quad at 5/0.8 um, M5 and M6 at 17/0.5 um and M10 and M11 at 14.5/0.5 um, close to the sizes at which the earlier search first lost samples. These sizes never landed. ``signoff sim benches/overdrive.toml overdrive --corner tt,ss_hot -j 2`` gave 2.250 ns for 0.1 mV at ss_hot against a 2.414 ns window, and left 30 uV undecided there. ``signoff sim signoff/slicer.toml offset --corner tt -j 2`` gave a value for every one of the 30 samples, with no undecided trial. ``signoff sim signoff/slicer.toml threshold --corner ss_hot -j 1`` met undecided trials and gave every figure, the middle slice ending at its first bisection trial, 10 uV above zero. The resolution therefore still holds at those sizes, with 0.16 ns to spare at ss_hot. A latch much slower than that would leave the checks at 0.1 mV undecided and fail the run, and the resolution would then have to rise.

An earlier drawing of the bank, with earlier sizes, was that slower latch at ss_hot. In one ``.ci/run`` on a fresh clone of it the threshold bench stopped there with an undecided trial further than the resolution. On the guarded compact drawing with the landed sizes the threshold bench gives a figure at every corner in the ``.ci/run`` named in the datasheet, and the offset rows run at tt, where 0.1 mV decides. The ripple bench searches to 0.4 mV for the same reason (design notes, Undecided trials in the ripple search).

Tests
-----

``tests/test_threshold_search.py`` runs the search file in ngspice against a behavioural stand-in comparator, ``tests/cases/search_stand_in.sp``, which decides ideally outside a dead zone around its threshold and leaves the outputs high inside it. The cases cover a threshold found to the resolution on both sides of zero, an undecided trial in the last step and in an early step, which end at that trial, an undecided trial 0.5 mV from the threshold, a latch that never decides, a bracket that misses the threshold on either side, garbled search state and a missing search file, all of which must fail.
