Corner crossings
================

The four sign-off corners pair slow process with low supply and fast process with high supply, and move res and cap with the process. The specification's ranges allow three more crossings, which ``benches/crossings.toml`` adds to the slicer's configuration. CI does not run them.

=========================  =======  =======  ============  ==========
Corner                     Process  vdd      Temperature   res, cap
=========================  =======  =======  ============  ==========
ff_hot_low_supply          ff       1.62 V   85 C          low
ff_cold_high_passives      ff       1.98 V   -40 C         high
ss_cold_low_passives       ss       1.62 V   -40 C         low
=========================  =======  =======  ============  ==========

Results
-------

``make crossings`` runs the short benches of every block once at these corners, each bench with its own output folder: pam4 (function, power and ladder current), delay, threshold, headroom and capmodel. The ripple bench, which takes several minutes a corner, and the mismatch runs of the offset bench, whose rows the specification states at the typical corner, are not run here. The table comes from one ``make crossings`` at the sizes in ``circuits/`` with the bank drawn and extracted, as the slicer's configuration runs it, and took 923 s.

==========================================  ============  ===================  ======================  =====================
Figure                                      Limit         ff_hot_low_supply    ff_cold_high_passives   ss_cold_low_passives
==========================================  ============  ===================  ======================  =====================
Correct decisions of 300                    300           300                  300                     300
Power                                       1.0 mW at tt  0.810 mW             1.108 mW                0.659 mW
Ladder current                              50 uA         42.3 uA              33.6 uA                 45.3 uA
Delay, slowest slice and edge               2.0 ns        1.641 ns             1.270 ns                1.760 ns
Glitch margin                               0.2 V         0.400 V              0.498 V                 0.213 V
Reset residual                              0.1 mV        0.005 mV             0.001 mV                0.008 mV
Threshold error, largest magnitude          1 mV          0.303 mV             0.166 mV                0.303 mV
Common-mode move, largest magnitude         5 mV          2.23 mV              11.84 mV                5.39 mV
triode_ratio, largest slice                 1             0.520                1.238                   0.752
capmodel error, clock-instant form          25%           142.9%               71.1%                   49.9%
capmodel error, regeneration-weighted form  25%           28.0%                31.6%                   24.6%
==========================================  ============  ===================  ======================  =====================

Every block works at all three crossings: every slice decides all 300 symbols, and delay, the glitch margin, the reset residual and the threshold error hold. Power exceeds 1.0 mW at the fast, cold crossing with 1.98 V, but the specification states power at typical and 200 MHz only, so that figure is a record and no row.

At the fast, cold crossing node A rises to 358 mV at the slope instant against 289 mV of smallest overdrive in the outer slices, so the quad device with the lowest gate leaves triode there (triode_ratio 1.24), and the outer thresholds move by 11.8 mV with the input common mode, against 7.3 mV at ff_hot. The threshold error holds, since at the reference common mode both branches see the same pair of gates. This is the mechanism of the common-mode note in the design notes, at its strongest: high supply and low temperature give the latch devices the most current, and node A the highest level. A quad that kept node A in triode there would raise the offset at tt (R14 in the design review), so we list triode_edge and the common-mode rows at this crossing in ``signoff/pending``.

The clock-instant form of the capacitive model missed at all three crossings, always high. Its regeneration-weighted successor was run at the crossings alone with ``signoff sim benches/crossings.toml capmodel --corner ff_hot_low_supply,ff_cold_high_passives,ss_cold_low_passives -j 2``. It gives 15.25 mV against 21.19 mV on the transistors at ff_hot_low_supply, 8.12 against 11.87 mV at ff_cold_high_passives and 14.27 against 18.94 mV at ss_cold_low_passives, under-predicting as at the configuration's own corners, and it meets 25% only at ss_cold_low_passives. The row stands in ``signoff/pending``, and because of these misses ``make crossings`` ends with an error.
