Layout of the comparator bank
=============================

The bank is drawn by ``layout/draw_bank.py`` with klayout.db, devices included, and ``make layout`` writes ``build/gds/comparator_bank.gds``. The script reads the type, W and L of M1 to M12 and the size of the two MIM loads from ``circuits/lg_comparator.spice``, so a resize redraws the bank. It refuses a schematic in which the devices of a matched group differ. ``layout/plot_layout.py`` renders ``doc/layout.png`` from the GDS.

.. image:: layout.png
   :width: 360

Floorplan
---------

The three slices stand in one row, upper on the left, middle and lower to its right, and every slice is drawn from one plan. Each slice is 14.2 um wide between the centres of its shields and holds nine transistor rows. From the bottom they are the two quad rows, the two rows of M5 and M6, the two rows of M7 and M8, the two rows of M10 and M11 in the n-well, and the row of the reset switches M9 and M12. The buses for inp, inn, tap_p, tap_c, tap_n and vss run below the slices, the buses for latch and vdd above them, and the two MIM loads of each slice sit above those.

Gates are contacted above each row and the sources and drains are strapped in met1 down to met2 tracks in a channel below the row. Each pin's track runs to the nearest met3 riser of its net on its own side of the slice's centre line. Every net with pins on both sides has a riser on each side, placed as the mirror image of its partner's, and each pair of mirrored nets (node A, node B, the outputs) crosses the centre line in two link channels, in which the net that jumps the other in met3 alternates.

Matching
--------

Every row is its own mirror image about the slice's centre line once the left and right nets are exchanged, and so are its tracks and risers. Only the met3 jumpers of the links and the ends of the input risers at their buses differ between the two sides.

============  ========================================================  ============================
Devices       Arrangement                                               Fingers
============  ========================================================  ============================
M1 to M4      two rows, M1 M2 M3 M4 above M4 M3 M2 M1, one centroid      one per device in each row
M5, M6        two rows, M5 M6 above M6 M5                               two per device in each row
M7, M8        two rows, M7 M8 above M8 M7, outputs on the shared drain  two per device in each row
M10, M11      two rows, M10 M11 above M11 M10, sharing vdd              two per device in each row
M9, M12       one row, M9 left and M12 right                            two per device
C1, C2        one MIM on each side, top plate to the output's riser     one each
============  ========================================================  ============================

Every row has a dummy finger at each end, with gate, source and drain tied to its rail, and a tap beyond it. vss runs as a shield of met1, met2 and met3 (met4 beside the loads) between the slices and at both outer ends, so the outer slices see the same neighbours as the middle one. A vss riser screens the risers of outp from those of outn, and vss tracks bound each stack of links. The latch line reaches M7 and M8 through risers that mirror each other. vss is the only ground and also taps the substrate.

Ports
-----

Every port is labelled on metal in the top cell.

==========================================  =====================  ==========================================
Port                                        Layer                  Place
==========================================  =====================  ==========================================
inp, inn, tap_p, tap_c, tap_n, vss           met2                   buses below the slices
latch, vdd                                  met2                   buses above the slices
outp_upper to outn_lower                    met4                   top plate of each output's MIM load
==========================================  =====================  ==========================================

Results
-------

``signoff run signoff/bank.toml --only drc,lvs,pex`` gives these results for the sizes now in the schematic, and the wiring total is the sum of the capacitors that ``signoff extract signoff/bank.toml comparator_bank`` writes.

============  ==============================================================
Check         Result
============  ==============================================================
DRC           no violation in the kit's KLayout deck and in Magic
LVS           42 devices and 14 ports match
Extraction    573.9 fF of wiring capacitance, parasitics "c"
Size          44.6 x 82.4 um, 3675.5 um^2
============  ==============================================================

The extracted capacitance of each node pair, the bank's offset and the delay on the extracted bank are in the design notes, under "Drawn bank".
