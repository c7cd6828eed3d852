Input quad device
=================

Each slice has an input quad of four equal devices, M1 (gate refn) and M2 (gate inp) from node A left to vss, and M3 (gate inn) and M4 (gate refp) from node A right to vss. At each slice's threshold both branches see the same pair of gate voltages, so the threshold equals refp - refn. Triode keeps it there when the input common mode differs from the reference common mode, since each branch then conducts by the sum of its gate voltages. We keep node A below the smallest quad overdrive at the slope instant, and otherwise as high as that allows, because a high node A lowers the gain with which mismatch of the latch devices reaches the input.

Triode edge
-----------

``benches/headroom.py`` holds the input at each slice's own threshold in turn (+133.3 mV, 0 and -133.3 mV at 1.0 V common mode, through 50 ohm). At the slope instant, when the latch line crosses 90% of vdd on its rise, it reads both node A voltages and the four quad gate voltages from the configured bank's nets. The quad thresholds come from the schematic's own M1 to M4 lines, simulated alone in an operating point at the gate and drain voltages just read, because an extracted bank has renumbered devices and no @m...[vth]. The bench prints the higher node A, the smallest overdrive and triode_ratio, their quotient, for each slice. The project's row ``triode_edge`` holds triode_ratio below 1 for every slice at every corner.

The figures below come from ``signoff sim signoff/slicer.toml threshold headroom capmodel --corner tt,ss_cold,ss_hot,ff_hot -j 2`` on the schematic, with the quad at 10/0.8 um. The middle slice has more overdrive than the outer ones, whose lower gate sits 67 mV below the common mode.

=========  ==========================  ==========================  ============================
Corner     Node A, outer / middle      Smallest overdrive,         triode_ratio,
                                       outer / middle              outer / middle
=========  ==========================  ==========================  ============================
tt         160.7 / 160.2 mV            338.6 / 405.1 mV            0.475 / 0.396
ss_cold    123.1 / 122.8 mV            261.7 / 328.2 mV            0.471 / 0.374
ss_hot     121.8 / 121.5 mV            374.7 / 441.2 mV            0.325 / 0.275
ff_hot     195.6 / 195.0 mV            407.5 / 474.0 mV            0.480 / 0.411
=========  ==========================  ==========================  ============================

The upper and lower slices give the same figures to the printed precision. A copy of the bench's tt run for the upper slice that also saved the bank devices' own thresholds showed M1 and M2 alone 0.23 and 0.28 mV above their values inside the bank at the same instant, under 0.1% of the smallest overdrive. A flattened copy of the schematic bank, whose inner nets carry the names that extraction gives them (xupper_a_left), gave the same headroom and capmodel figures at tt through a scratch configuration that named it as the bank's netlist.

Threshold accuracy
------------------

``benches/threshold.sp`` runs the offset bench's search (``doc/offset_search.rst``) with no mismatch. It prints each slice's threshold less its nominal value at 1.0 V input common mode, and the move of the upper and lower thresholds when the input common mode is 0.95 V and 1.05 V while the ladder stays at 1.0 V. The rows ``threshold_error_upper``, ``_middle`` and ``_lower`` hold the error within 1 mV, and ``common_mode_move_upper`` and ``_lower`` hold each move within 5 mV, every corner. The same run as above gives these figures, where each move is listed for 0.95 V and then 1.05 V.

=========  ================================  ==========================  ==========================
Corner     Error, upper / middle / lower     Upper move                  Lower move
=========  ================================  ==========================  ==========================
tt         -0.166 / -0.049 / 0.186 mV        -3.40 / 3.75 mV             3.40 / -3.75 mV
ss_cold    -0.049 / -0.049 / 0.069 mV        -2.11 / 3.05 mV             2.11 / -3.05 mV
ss_hot     -0.049 / -0.049 / 0.069 mV        -4.10 / 3.98 mV             4.10 / -4.10 mV
ff_hot     -0.283 / -0.049 / 0.303 mV        -4.22 / 4.34 mV             4.22 / -4.34 mV
=========  ================================  ==========================  ==========================

The search's resolution is 0.1 mV, so errors under that are not resolved. The middle slice reads -0.049 mV at every corner because the bracket sits 10 uV off centre and its last interval straddles zero. The common-mode move is largest at ff_hot, which also has the highest triode_ratio.

Choice of nfet_01v8
-------------------

A one-device operating point at ss_cold, at W = 8 um and L = 0.8 um and biased as M1 at the slope instant (gate 0.935 V, drain 0.143 V), gives a threshold of 0.674 V for nfet_01v8 and 0.571 V for nfet_01v8_lvt. The LVT device would gain about 100 mV of overdrive and so room for a higher node A. It matches worse, though. The kit gives it 5.456 mV um with no geometry factor, against 3.36 mV um times a geometry factor near 1.07 for nfet_01v8 at this size, so equal Vt sigma needs 2.3 times the area. A larger overdrive also raises G_A/Gm2 at a given node A voltage, which amplifies the latch devices' mismatch at the input (see the offset contribution note). nfet_01v8 keeps node A well inside the triode edge at every corner, so we keep it.
