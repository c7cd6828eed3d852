Layout of the comparator bank
=============================

The bank is drawn by ``layout/draw_bank.py`` with klayout.db, devices included, and ``make layout`` writes ``build/gds/comparator_bank.gds``. The script reads every finger of M1 to M12 and the two MIM loads from ``circuits/lg_comparator.spice``, so a resize redraws the bank. It refuses a schematic in which the devices of a matched group differ, and one whose AD, AS, PD or PS differ from the sources and drains it draws: each finger's diffusion is 0.5 um wide, an end diffusion counts whole with its whole perimeter, and a diffusion between two fingers is split evenly. ``layout/plot_layout.py`` renders ``doc/layout.png`` from the GDS.

.. image:: layout.png
   :width: 480

Floorplan
---------

The three slices stand in one row, upper on the left, and every slice is drawn from one plan, 18.7 um wide between the centres of its shields. Rows face each other in pairs across one channel of met2 tracks, so each channel carries the straps of the row below and of the row above. The two quad rows share the channel of node A, M5 and M6 stand in one row whose sources and drains face the quad, and the output devices stand together above them: M7 and M8 in one row, the reset switches, and the two rows of M10 and M11. Each MIM load lies over the reset row and the lower load row on its own output's side, next to the drains of M9 and M10 or of M12 and M11, and its met3 bottom plate, vss, covers the tracks below it.

===============  ====================================================================================================
From the bottom  Contents
===============  ====================================================================================================
buses            inp, inn and vss through the bank, refp and refn under each slice, where the lower quad row's gates land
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
===============  ====================================================================================================

Each net of a mirrored pair has a met3 riser on its own side, left for outn, a_left and b_left. The outputs' risers stand 1.35 um from the centre line, and each load's capm begins 1.4 um beyond its riser's edge, where capm.11 asks 1.34 um. A vss riser on the centre line screens the two output risers over their whole run, from the outputs channel to the top channel.

Matching
--------

Every row is its own mirror image about the slice's centre line once the left and right nets are exchanged, and so are its tracks and risers. Only the heights of the bars that join the far risers differ between the two sides.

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

Far risers and bars
~~~~~~~~~~~~~~~~~~~

A common centroid puts each device on both sides of the centre line, so node A, node B and the outputs have pins on both sides. No track crosses the centre line. Each of these nets has a second met3 riser on the far side, 5.35 um out for node A, 4.55 um for node B and 2.95 um for the outputs, and in every channel each net runs on each side only to its riser there. A met4 bar over a row joins a net's two risers: node A's over the upper quad row, node B's over M5 and M6, and the outputs' over M7 and M8 and over the upper load row. The outputs' far risers may not pass the loads, so each output has one below and one above them, each with its own bar. A pair's two bars lie 1 um apart about the middle of their row, the left net's lower, and each passes once over its partner's own riser. A vss guard of met4 runs 1.6 um below and 1.6 um above each pair of bars, from shield to shield, or 0.65 um past the outermost riser with a via down to the screen where the screen passes. With no crossing in the rows' channels, M5 to M8 stand with the usual 0.4 um between islands on the centre line.

Ports
-----

Every port is labelled on metal in the top cell.

==================================  =====  ===================================================================
Port                                Layer  Place
==================================  =====  ===================================================================
inp, inn, vss                       met2   buses below the slices
refp_upper to refn_lower            met2   each slice's own reference buses, below its quad
latch                               met2   bus through the latch channel
vdd                                 met2   buses through the drains and load channels, joined beyond both ends
outp_upper to outn_lower            met4   top plate of each output's MIM load
==================================  =====  ===================================================================

Reference pins
~~~~~~~~~~~~~~

Each slice's two reference gates are nets of their own, so that a trim outside the bank can move one slice's threshold alone. Under each slice run its refp and refn buses, 4.7 um long from its outermost gate strap to its met3 riser, the same in every slice. Both quad rows' M4 gates land on refp and their M1 gates on refn, where the three shared taps ran under the whole bank before, and the stack of buses below the quad is one track shorter. In the extraction (``signoff extract signoff/bank.toml comparator_bank``) each refp carries 4.99 fF of wiring and each refn 5.06 fF. A slice's refp couples 1.65 fF to inn and its refn 1.19 fF to inp, which the trim's multiplexers see, where inn coupled 6.57 fF to tap_p along the whole bank. The outputs, node A and node B move by 0.001 fF at most (split, under Wiring).

Results
-------

``signoff run signoff/bank.toml --only drc,lvs,pex`` gives these results for the sizes now in the schematic. The wiring total is the sum of the capacitors that ``signoff extract signoff/bank.toml comparator_bank`` writes.

==========  ======================================================
Check       Result
==========  ======================================================
DRC         no violation in the kit's KLayout deck and in Magic
LVS         126 devices and 17 ports match
Extraction  384.6 fF of wiring capacitance, parasitics "c"
Size        60.6 x 44.3 um, 2685.2 um^2
==========  ======================================================

The extracted source and drain areas and perimeters, summed per net, equal the schematic's: for the middle slice 9.625 um^2 and 45.5 um on each output, 11.0 um^2 and 50.0 um on each node A, and 11.375 um^2 and 52.5 um on each node B. On the first compact drawing, a scratch copy with M7 and M8 at L = 0.4 um, M5 and M6 at L = 0.5 um and M10 and M11 of 4.5/0.45 um, with AD to PS as the guard printed them, drew without a hand edit and passed DRC, LVS and extraction, with M10 and M11 as pfet_01v8_lvt and as pfet_01v8 (3623.4 um^2).

Wiring
~~~~~~

``python3 layout/imbalance.py`` reads the extraction and gives each node's wiring, the difference within each pair and the capacitance between a slice's outputs. It fails when a slice's outputs differ by 0.03 fF or more, or when a node exceeds the plan's wiring budget: 12 fF on each output, 1 fF between the outputs, 10 fF on node A and 6 fF on node B. Every slice gives the same figures to 0.002 fF, so the table gives the middle slice. Before is the extraction of the drawing with a strap channel under each of nine rows (commit ee4f887), the first pass is the first compact drawing with its crossings (commit 353d8b5), guarded is the present drawing with the sizes before the sweep, landed is the same drawing with the landed sizes, whose switches M7 and M8 are 0.4 um long, and split is the landed drawing with each slice's own reference buses.

==========  ===========  ==============  ============  =============  ===================  =============  ===================
Drawing     outp wiring  outp less outn  outp to outn  a_left wiring  a_left less a_right  b_left wiring  b_left less b_right
==========  ===========  ==============  ============  =============  ===================  =============  ===================
before      33.686 fF    -0.0022 fF      4.576 fF      20.253 fF      0.0178 fF            13.728 fF      0.0041 fF
first pass  17.683 fF    0.0264 fF       3.030 fF      14.595 fF      0.0172 fF            15.986 fF      -0.0263 fF
guarded     19.769 fF    -0.0043 fF      4.284 fF      11.762 fF      0.0139 fF            13.224 fF      0.0001 fF
landed      19.595 fF    -0.0051 fF      4.285 fF      11.757 fF      0.0140 fF            13.182 fF      -0.0003 fF
split       19.595 fF    -0.0051 fF      4.285 fF      11.758 fF      0.0140 fF            13.181 fF      -0.0004 fF
==========  ===========  ==============  ============  =============  ===================  =============  ===================

The outputs match within the plan's 0.03 fF, and every budget is exceeded:

- Outputs, 19.8 fF against 12 fF. The drains' contact columns run beside the gates of every finger, and the output tracks over the n-well count 4.7 fF to vdd. It rose by 2.1 fF from the first pass, 1.3 fF of it in the coupling between the outputs and 0.3 fF to vss from the far risers, bars and guards.
- Outputs to each other, 4.3 fF against 1 fF. Most of it lies in the rows of the cross-coupled M10 and M11, where each gate runs beside the other output's drain column. In the outputs channel and between the load rows each output's tracks now run beside its partner's with no vss track between, and each far riser stands 1.6 um from the partner's own riser. On an intermediate drawing a vss track between the tracks took 0.4 fF off the coupling and added 1.1 fF to each output.
- Node A, 11.8 fF against 10 fF. Of it 4.7 fF go to vss, 2.7 fF to its partner, whose tracks run beside its own in the channel of node A and in the inputs channel, and 2.4 fF to node B, whose tracks the straps of M5 and M6 cross.
- Node B, 13.2 fF against 6 fF. Its two nets couple by 3.8 fF: their tracks run side by side in the inputs and outputs channels, their risers stand 0.8 um apart over the M5 and M6 row, and their bars 1 um apart. It couples by 3.2 fF to the outputs, whose straps from M7 and M8 cross its tracks, and by 2.4 fF to node A. A far riser 1.6 um from the own riser took 1.1 fF off the coupling, but the vss between them gave it back.

Simulation
~~~~~~~~~~

The figures come from the extracted bank, each from one ``signoff sim signoff/slicer.toml`` command with its ``--out`` folder, under ``/tmp/runs/layout`` for the drawings before and of the first pass and under ``/tmp/runs/layout2`` for the present one. Offsets and threshold errors are for the upper, middle and lower slices. The present drawing here is the landed one with the shared taps, and the drawing with each slice's own references has not been simulated.

===========================================  ====================  ======================  ======================
Figure                                       Before (ee4f887)      First pass (353d8b5)    Now
===========================================  ====================  ======================  ======================
delay at ss_hot, six trials (``delay``)      1.837 to 1.933 ns     1.705 to 1.882 ns       1.749 to 1.860 ns
glitch margin at ss_hot (``delay``)          0.285 V               0.279 V                 0.281 V
offset sigma at tt, 30 samples (``offset``)  7.74, 10.87, 9.84 mV  12.55, 11.32, 13.07 mV  11.36, 10.04, 13.00 mV
threshold error at tt (``threshold``)        not run               -1.10, -0.75, -0.52 mV  -0.28, -0.05, 0.30 mV
threshold error at ss_hot (``threshold``)    not run               -1.22, -0.99, -0.75 mV  -0.28, -0.05, 0.19 mV
threshold error at ss_cold (``threshold``)   not run               -0.99, -0.63, -0.28 mV  -0.40, -0.05, 0.30 mV
threshold error at ff_hot (``threshold``)    not run               -0.63, -0.63, -0.75 mV  0.07, -0.05, -0.17 mV
common-mode move at ff_hot (``threshold``)   not run               6.09, -6.09 mV          6.33, -6.45 mV
===========================================  ====================  ======================  ======================

The runs are ``delay --corner ss_hot`` (delay_ss_hot_before, delay_ss_hot_after and delay_ss_hot_final), ``offset --corner tt --samples 30 -j 2`` (offset_tt_after and offset_tt_final) and ``threshold`` at ``--corner tt``, ``--corner ss_hot`` and ``--corner ss_cold,ff_hot -j 2`` (threshold_tt_after, threshold_ss_hot_after and threshold_ss_cold_ff_hot_after for the first pass, the same names ending in final for the present drawing). The offsets before are the ones this note gave for that drawing. The schematic gives a threshold error of -0.40, -0.05 and 0.42 mV at tt and -0.28, -0.05 and 0.30 mV at ss_hot (``threshold --schematic``, threshold_tt_schematic and threshold_ss_hot_schematic). The search steps by 0.117 mV, so the present drawing stays within one step of the schematic at both corners. The larger common-mode move of each outer slice, upper and lower, misses its 5 mV at ff_hot as on the first pass, a row that stands in ``signoff/pending`` with its cause in the design notes. Extraction names the fingers anew with every drawing, so each drawing gets its own draws from the fixed seeds, and one slice's sigma is known to about 2 mV from one run.

Fault
~~~~~

The layout fault output_stub leaves a met4 spur of 1 x 20 um on the middle slice's outp, above its load. In our own extraction of the drawing with the spur, outp gains 1.90 fF and outn 0.10 fF. Guards from shield to shield at first shorted the spur to vss, which the extraction refused, so the guards of the outputs' bars stop 0.65 um past their far risers and land on the screen, and the spur passes beside them. The fault check runs the clean copy through every row of the configuration, which took more than 30 minutes on the first pass, so we ran only the patched drawing's delay bench, with the patch applied to a copy of the worktree (``signoff sim signoff/slicer.toml delay --corner tt``, fault_output_stub_delay_tt). The middle slice's two trials gave 5 ns against the delay row's 2 ns, the glitch margin fell to -0.739 V against 0.2 V, and the other slices gave 1.340 to 1.416 ns. The fault check itself was not run on this drawing.

Design failures
---------------

Node B crossing in two channels
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first compact drawing crossed node B once in the inputs channel and once in the outputs channel, with each net jumping once. Node B carried 9.1 fF and the outputs 17.6 fF, but the two crossings stood in different surroundings: the net that jumped near the outputs coupled 0.11 fF more to outn than its partner to outp. The threshold moved by 3.6 to 3.7 mV at tt on every slice, and by -4.6 mV with the jumpers exchanged (``threshold --corner tt``, threshold_tt_try1 to threshold_tt_try3). At ss_hot the middle and lower slices did not decide at 5 mV of overdrive, so ``delay --corner ss_hot`` gave no figure for them (its run folder was later reused). The first pass then crossed node B twice side by side, and node A the same way. The threshold error at tt went to -0.75 mV on the middle slice, and node A and node B rose to 14.6 and 16.0 fF.

The outputs' two crossings still differed. Of the eight ways to draw them, the outputs' difference ran from -0.142 to 0.130 fF, and the threshold at tt followed it at about -20 mV per fF: 2.65, 0.89 and -0.75 mV on the middle slice at -0.126, -0.055 and 0.026 fF (threshold_tt_f0t, threshold_tt_f0t0 and threshold_tt_after). The first pass kept the way that met the plan's 0.03 fF, which left the upper slice beyond the threshold row's 1 mV, as the next note tells.

Threshold shift of the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first pass crossed node A, node B and the outputs in met2 on the centre line, one net jumping the other in met3, and moved every slice's threshold by about -0.7 mV against the schematic: -1.10, -0.75 and -0.52 mV at tt and -1.22 mV on the upper slice at ss_hot, beyond the threshold row's 1 mV. The cause was the crossings' residual imbalance. We ran the tt deck of ``threshold --corner tt`` on that drawing (threshold_tt_start, which repeats those figures) in ngspice with each slice's extracted capacitors averaged with their mirror images (under ``/tmp/runs/layout2/exp``): averaging all of them gave -0.28, -0.05 and 0.30 mV (sym_all), the outputs' alone 0.30 mV on the middle slice (sym_out), node A's alone -0.63 mV (sym_a) and node B's alone -0.40 mV (sym_b), so every crossing took part and the outputs' most.

The fix joins each net's two risers with a met4 bar, so no net passes over its partner in a channel. Bare bars left the outputs 0.22 fF apart, and vss plates of met3 under them kept 0.13 fF between node A's nets to vss and 0.11 fF between a_left to b_right and a_right to b_left. Those came from the bars of one pair coupling to the bars of the next across several microns of open met4, the higher bar of one pair more to the lower bar of the other: exchanging node A's two bars moved the threshold at tt by about +3.3 mV and exchanging node B's by about -3.6 mV (threshold_tt_low_aswap and threshold_tt_low_bswap under ``/tmp/runs/layout2/exp2``, against threshold_tt_low on the drawing with plates). The vss guards beside every pair end that coupling, every mirrored pair of capacitors in a slice now agrees within 0.03 fF apart from node A's to the inputs (0.07 fF, 0.08 fF in the first pass), and the threshold error is the one that averaging gave.

Straps along the contact columns
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each contact column carried an mcon on every licon and a met1 strap over the whole finger, which coupled every drain to the gates beside it. The columns keep their licons and li, and only the two mcons at the strap's end remain. On the first compact drawing the outputs fell from 19.9 to 17.5 fF, node A from 11.1 to 9.1 fF and node B from 11.3 to 9.2 fF.

Stacked crossings and the screen
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two crossings in adjacent slots brought their met3 jumpers 0.2 um apart (m3.2 in KLayout and Magic), so the first pass kept a track between two crossings. The first screen between the output risers started above the outputs' crossing but below node B's, touched node B's jumper and shorted node B to vss, which LVS found. It then started above every crossing of its channel, and with the crossings gone it runs the outputs' whole run.

Resized loads
~~~~~~~~~~~~~

With M10 and M11 at 4.5/0.45 um the vdd straps of the reset row and the lower load row met at nearly the same x, and the track plan refused every order, because one net's straps from both rows had to land on one track. They may now land on separate tracks when the lower one lands lower, which keeps their met1 apart. The drawing of that time did not change.
