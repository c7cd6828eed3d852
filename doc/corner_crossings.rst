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

``make crossings`` runs the short benches of every block once at these corners, each bench with its own output folder: pam4 (function, power and ladder current), delay, threshold, headroom and capmodel. The ripple bench, which takes several minutes a corner, and the mismatch runs of the offset bench, whose rows the specification states at the typical corner, are not run here. The table comes from one ``make crossings`` on the schematic, with the circuits as committed beside it (quad 10/0.8 um, M5 and M6 8/0.5 um, M10 and M11 8/0.35 um). It must be run again at the final sizes.

==========================================  ============  ===================  ======================  =====================
Figure                                      Limit         ff_hot_low_supply    ff_cold_high_passives   ss_cold_low_passives
==========================================  ============  ===================  ======================  =====================
Correct decisions of 300                    300           300                  300                     300
Power                                       1.0 mW at tt  0.637 mW             0.874 mW                0.540 mW
Ladder current                              50 uA         42.3 uA              33.6 uA                 45.3 uA
Delay, slowest slice and edge               2.0 ns        1.420 ns             0.952 ns                1.775 ns
Staying output's dip above vdd/2            no row        0.141 V              0.094 V                 0.027 V
Threshold error, largest magnitude          1 mV          0.166 mV             0.655 mV                0.069 mV
Common-mode move, largest magnitude         5 mV          3.98 mV              3.16 mV                 3.05 mV
triode_ratio, largest slice                 1             0.326                0.723                   0.464
capmodel error                              25%           35.6%                24.9%                   7.4%
==========================================  ============  ===================  ======================  =====================

Every block works at all three crossings, and every row holds except capmodel at ff_hot_low_supply. That miss is the same over-prediction of the balanced-mode model at fast and hot corners that the capmodel row shows at its own corners, and it stands in ``signoff/pending``. Because of it, ``make crossings`` ends with an error.

Two figures come closest to their limits at the fast, cold crossing with high passives. The outer thresholds are furthest from nominal there, and node A comes closest to the triode edge, at 212 mV against 294 mV of smallest overdrive in the outer slices. The staying output's dip comes within 0.027 V of vdd/2 at ss_cold_low_passives. No row holds it yet, since the margin that counts is against the trip point of the hold latch's input stage, which no bench measures yet.
