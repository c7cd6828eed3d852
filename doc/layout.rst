Layout of the comparator bank
=============================

The bank is drawn by ``layout/draw_bank.py`` with klayout.db, devices included, and ``make layout`` writes ``build/gds/comparator_bank.gds``. The script reads every finger of M1 to M12 and the two MIM loads from ``circuits/lg_comparator.spice``, so a resize redraws the bank. It refuses a schematic in which the devices of a matched group differ, and one whose AD, AS, PD or PS differ from the sources and drains it draws: each finger's diffusion is 0.5 um wide, an end diffusion counts whole with its whole perimeter, and a diffusion between two fingers is split evenly. ``layout/plot_layout.py`` renders ``doc/layout.png`` from the GDS.

.. image:: layout.png
   :width: 480

Floorplan
---------

The three slices stand in one row, upper on the left, and every slice is drawn from one plan, 20.7 um wide between the centres of its shields. Rows face each other in pairs across one channel of met2 tracks, so each channel carries the straps of the row below and of the row above. The two quad rows share the channel of node A, M5 and M6 stand in one row whose sources and drains face the quad, and the output devices stand together above them: M7 and M8 in one row, the reset switches, and the two rows of M10 and M11. Each MIM load lies over the reset row and the lower load row on its own output's side, next to the drains of M9 and M10 or of M12 and M11, and its met3 bottom plate, vss, covers the tracks below it.

===============  =============================================================================================
From the bottom  Contents
===============  =============================================================================================
buses            inp, inn, tap_p, tap_c, tap_n and vss through the bank, where the lower quad row's gates land
quad rows        M1 to M4, gates outward, sources and drains facing one channel with node A
inputs channel   gates of the upper quad row, sources and drains of M5 and M6, node A and node B
M5, M6           one row
outputs channel  gates of M5 and M6, sources and drains of M7 and M8
M7, M8           one row
latch channel    the latch line through the bank, with a vss track
M9, M12          one row, gates down
drains channel   drains of M9, M12 and the lower load row, vdd through the bank
M10, M11         two rows, with the lower row's gates, the upper row's drains and vdd between them
top channel      gates of the upper load row
===============  =============================================================================================

Each net of a mirrored pair has a met3 riser on its own side, left for outn, a_left and b_left. The outputs' risers stand 1.35 um from the centre line, and each load's capm begins 1.4 um beyond its riser's edge, where capm.11 asks 1.34 um. A vss riser on the centre line screens the two output risers between their crossings.

Matching
--------

Every row is its own mirror image about the slice's centre line once the left and right nets are exchanged, and so are its tracks and risers. Only the crossings of the centre line differ between the two sides.

========  =====================================================  ==========================
Devices   Arrangement                                            Fingers
========  =====================================================  ==========================
M1 to M4  two rows, M1 M2 M3 M4 above M4 M3 M2 M1, one centroid  one per device in each row
M5, M6    one row, M5 M6 M6 M5 M6 M5 M5 M6, one centroid         four per device
M7, M8    one row, M8 M7 M7 M8 M7 M8 M8 M7, one centroid         four per device
M10, M11  two rows, M11 M10 above M10 M11, sharing vdd           two per device in each row
M9, M12   one row, M9 left and M12 right                         four per device
C1, C2    one MIM on each side, top plate to the output's riser  one each
========  =====================================================  ==========================

In the one-row pairs each half holds a single finger, a pair of the other device and a single finger, so both centroids fall on the centre line. The single fingers share no diffusion, and the schematic gives them their own drain areas. Every row has a dummy finger at each end, with gate, source and drain tied to its rail, and a tap beyond it. vss runs as a shield of met1, met2 and met3 between the slices and at both outer ends (met4 beside the loads), open in met1 and met2 only where the latch and vdd buses pass. The latch line reaches every gate of M7 and M8 by equal straps from one straight track. vss is the only ground and also taps the substrate.

Crossings
~~~~~~~~~

A common centroid puts each device on both sides of the centre line, so the nets of node A, node B and the outputs cross it. In a crossing one net turns in met2 on the centre line and the other jumps it in met3, and no crossing is its own mirror image. Node A and node B each cross twice side by side in one channel (node A in its own channel, node B in the inputs channel), the second crossing being the first mirrored with the nets exchanged, so that each net jumps once, and each of their nets has a riser on both sides. The outputs cross once in the outputs channel and once between the load rows, with a vss track between the two nets of each crossing. Rows whose nets cross leave 2.4 um of field on the centre line, so that their pins stay clear of the jumpers.

Ports
-----

Every port is labelled on metal in the top cell.

==================================  =====  ===================================================================
Port                                Layer  Place
==================================  =====  ===================================================================
inp, inn, tap_p, tap_c, tap_n, vss  met2   buses below the slices
latch                               met2   bus through the latch channel
vdd                                 met2   buses through the drains and load channels, joined beyond both ends
outp_upper to outn_lower            met4   top plate of each output's MIM load
==================================  =====  ===================================================================

Results
-------

``signoff run signoff/bank.toml --only drc,lvs,pex`` gives these results for the sizes now in the schematic. The wiring total is the sum of the capacitors that ``signoff extract signoff/bank.toml comparator_bank`` writes.

==========  ======================================================
Check       Result
==========  ======================================================
DRC         no violation in the kit's KLayout deck and in Magic
LVS         netlists match uniquely: 56 devices, 26 nets, 14 ports
Extraction  437.6 fF of wiring capacitance, parasitics "c"
Size        65.1 x 49.7 um, 3236.1 um^2
==========  ======================================================

The extracted source and drain areas and perimeters, summed per net, equal the schematic's: for the middle slice 9.625 um^2 and 45.5 um on each output, 11.0 um^2 and 50.0 um on each node A, and 11.375 um^2 and 52.5 um on each node B. A scratch copy with M7 and M8 at L = 0.4 um, M5 and M6 at L = 0.5 um and M10 and M11 of 4.5/0.45 um, with AD to PS as the guard printed them, drew without a hand edit and passed DRC, LVS and extraction, with M10 and M11 as pfet_01v8_lvt and as pfet_01v8 (3623.4 um^2).

Wiring
~~~~~~

``python3 layout/imbalance.py`` reads the extraction and gives each node's wiring, the difference within each pair and the capacitance between a slice's outputs. It fails when a slice's outputs differ by 0.03 fF or more, or when a node exceeds the plan's wiring budget: 12 fF on each output, 1 fF between the outputs, 10 fF on node A and 6 fF on node B. Every slice gives the same figures to 0.001 fF, so the table gives the middle slice. Before is the extraction of the drawing with a strap channel under each of nine rows (commit ee4f887), after is the present drawing.

=======  ===========  ==============  ============  =============  ===================  =============  ===================
Drawing  outp wiring  outp less outn  outp to outn  a_left wiring  a_left less a_right  b_left wiring  b_left less b_right
=======  ===========  ==============  ============  =============  ===================  =============  ===================
before   33.686 fF    -0.0022 fF      4.576 fF      20.253 fF      0.0178 fF            13.728 fF      0.0041 fF
after    17.683 fF    0.0264 fF       3.030 fF      14.595 fF      0.0172 fF            15.986 fF      -0.0263 fF
=======  ===========  ==============  ============  =============  ===================  =============  ===================

The outputs match within the plan's 0.03 fF, and every budget is exceeded:

- Outputs, 17.7 fF against 12 fF. The drains' contact columns run beside the gates of every finger, the output tracks over the n-well count 4.4 fF to vdd, and the loads' fringe and the vss track of each crossing add to vss.
- Outputs to each other, 3.0 fF against 1 fF. Most of it lies in the rows of the cross-coupled M10 and M11, where each gate runs beside the other output's drain column. On an earlier drawing, removing li from the load rows took 0.77 fF off 3.27 fF, and removing the tracks of the channel between the load rows, with the gates and drains that hang on them, took 1.62 fF.
- Node A, 14.6 fF against 10 fF, and node B, 16.0 fF against 6 fF. Both pay for crossings that keep the threshold: two crossings side by side and a second riser on each net. Node B's two nets run next to each other in both crossings and couple by 5.1 fF.

Simulation
~~~~~~~~~~

The figures come from the extracted bank, each from one ``signoff sim signoff/slicer.toml`` command with its ``--out`` folder under ``/tmp/runs/layout``. Offsets and threshold errors are for the upper, middle and lower slices.

===========================================  ====================  ======================
Figure                                       Before (ee4f887)      After
===========================================  ====================  ======================
delay at ss_hot, six trials (``delay``)      1.837 to 1.933 ns     1.705 to 1.882 ns
glitch margin at ss_hot (``delay``)          0.285 V               0.279 V
offset sigma at tt, 30 samples (``offset``)  7.74, 10.87, 9.84 mV  12.55, 11.32, 13.07 mV
threshold error at tt (``threshold``)        not run               -1.10, -0.75, -0.52 mV
threshold error at ss_hot (``threshold``)    not run               -1.22, -0.99, -0.75 mV
===========================================  ====================  ======================

The runs are ``delay --corner ss_hot`` (delay_ss_hot_before and delay_ss_hot_after), ``offset --corner tt --samples 30 -j 2`` (offset_tt_after) and ``threshold`` at ``--corner tt`` and ``--corner ss_hot`` with ``-j 2`` (threshold_tt_after and threshold_ss_hot_after). The offsets before are the ones this note gave for that drawing. The schematic gives a threshold error of -0.40, -0.05 and 0.42 mV at tt (``threshold --corner tt --schematic``). Extraction names the fingers anew with every drawing, so each drawing gets its own draws from the fixed seeds, and one slice's sigma is known to about 2 mV from one run. All three slices rose, while the first compact drawing below gave 9.10, 10.30 and 10.08 mV (``offset --corner tt``, offset_tt_nominal_try1), so part of the rise may come from the heavier nodes A and B, which a second set of seeds would tell.

Design failures
---------------

Node B crossing in two channels
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first compact drawing crossed node B once in the inputs channel and once in the outputs channel, with each net jumping once. Node B carried 9.1 fF and the outputs 17.6 fF, but the two crossings stood in different surroundings: the net that jumped near the outputs coupled 0.11 fF more to outn than its partner to outp. The threshold moved by 3.6 to 3.7 mV at tt on every slice, and by -4.6 mV with the jumpers exchanged (``threshold --corner tt``, threshold_tt_try1 to threshold_tt_try3). At ss_hot the middle and lower slices did not decide at 5 mV of overdrive, so ``delay --corner ss_hot`` gave no figure for them (its run folder was later reused). Node B now crosses twice side by side, and node A the same way. The threshold error at tt went to -0.75 mV on the middle slice, and node A and node B rose to 14.6 and 16.0 fF.

The outputs' two crossings still differ. Of the eight ways to draw them, the outputs' difference ran from -0.142 to 0.130 fF, and the threshold at tt followed it at about -20 mV per fF: 2.65, 0.89 and -0.75 mV on the middle slice at -0.126, -0.055 and 0.026 fF (threshold_tt_f0t, threshold_tt_f0t0 and threshold_tt_after). We kept the way that meets the plan's 0.03 fF, which leaves the upper slice 0.10 mV beyond the 1 mV of the threshold row at tt and 0.22 mV beyond it at ss_hot.

Straps along the contact columns
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each contact column carried an mcon on every licon and a met1 strap over the whole finger, which coupled every drain to the gates beside it. The columns keep their licons and li, and only the two mcons at the strap's end remain. On the first compact drawing the outputs fell from 19.9 to 17.5 fF, node A from 11.1 to 9.1 fF and node B from 11.3 to 9.2 fF.

Stacked crossings and the screen
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two crossings in adjacent slots brought their met3 jumpers 0.2 um apart (m3.2 in KLayout and Magic), so a track now always stands between two crossings. The first screen between the output risers started above the outputs' crossing but below node B's, touched node B's jumper and shorted node B to vss, which LVS found. It now starts above every crossing of its channel.

Resized loads
~~~~~~~~~~~~~

With M10 and M11 at 4.5/0.45 um the vdd straps of the reset row and the lower load row met at nearly the same x, and the track plan refused every order, because one net's straps from both rows had to land on one track. They may now land on separate tracks when the lower one lands lower, which keeps their met1 apart. The present drawing did not change.
