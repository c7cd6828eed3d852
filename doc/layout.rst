Layout of the comparator bank
=============================

The bank is drawn by ``layout/draw_bank.py`` with klayout.db, devices included, and ``make layout`` writes ``build/gds/comparator_bank.gds``. The script reads the type, W and L of M1 to M12 and the size of the two MIM loads from ``circuits/lg_comparator.spice``, so a resize redraws the bank. It refuses a schematic in which the devices of a matched group differ. ``layout/plot_layout.py`` renders ``doc/layout.png`` from the GDS.

.. image:: layout.png
   :width: 360

Floorplan
---------

The three slices stand in one row, upper on the left, middle and lower to its right, and every slice is drawn from one plan. Each slice is 14.2 um wide between the centres of its shields and holds nine transistor rows, 75.5 um tall with the loads. From the bottom they are the two quad rows, the two rows of M5 and M6, the two rows of M7 and M8, the two rows of M10 and M11 in the n-well, and the row of the reset switches M9 and M12. The buses for inp, inn, tap_p, tap_c, tap_n and vss run below the slices, the buses for latch and vdd above them, and the two MIM loads of each slice sit above those.

Gates are contacted above each row, with the first gate track 0.9 um above the diffusion, and the sources and drains are strapped in met1 down to met2 tracks in a channel below the row. Each pin's track runs to the nearest met3 riser of its net on its own side of the slice's centre line. Every net with pins on both sides has a riser on each side, placed as the mirror image of its partner's, and each pair of mirrored nets (node A, node B, the outputs) crosses the centre line in two link channels, in which the net that jumps the other in met3 alternates.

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
M9, M12       one row, M9 left and M12 right                            four per device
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
Extraction    535.7 fF of wiring capacitance, parasitics "c"
Size          44.6 x 75.5 um, 3365.5 um^2
============  ==============================================================

``python3 layout/imbalance.py`` reads the same extraction and gives each node's wiring and the difference within each pair. It fails when a slice's outputs differ by the plan's 0.03 fF or more.

=======  ===========  ==============  =============  ===================  =============  ===================
Slice    outp wiring  outp less outn  a_left wiring  a_left less a_right  b_left wiring  b_left less b_right
=======  ===========  ==============  =============  ===================  =============  ===================
upper    33.684 fF    -0.0055 fF      20.250 fF      0.0201 fF            13.728 fF      0.0041 fF
middle   33.686 fF    -0.0022 fF      20.253 fF      0.0178 fF            13.728 fF      0.0041 fF
lower    33.687 fF    0.0014 fF       20.248 fF      0.0154 fF            13.728 fF      0.0041 fF
=======  ===========  ==============  =============  ===================  =============  ===================

On the extracted bank, ``signoff sim signoff/slicer.toml delay --corner ss_hot`` gives 1.837 to 1.933 ns over the six trials, and ``signoff sim signoff/slicer.toml offset --corner tt --samples 30 -j 2`` gives a sigma of 7.74, 10.87 and 9.84 mV for the upper, middle and lower slices. Extraction numbers the devices anew whenever the drawing changes, so each drawing gets another draw of the fixed-seed samples, and over 30 samples a slice's sigma moves by 2 to 3 mV between drawings whose wiring differs by less than 1 fF.

Riser columns
~~~~~~~~~~~~~

We tried node A in the innermost column of each side and the outputs next to the screen, with node B and the references outermost. Node A fell to 16.1 fF and the outputs to 33.7 fF, but node B rose to 20.9 fF. On that extracted bank the same delay command gave 1.835 to 1.965 ns, and the same offset command gave a sigma of 10.99, 8.54 and 9.73 mV for the upper, middle and lower slices, so we kept the columns above. In that arrangement, twice the fingers for M5 to M8, M10 and M11 raised the outputs from 34.7 to 36.4 fF with the first gate track at 1.2 um, since every extra finger adds a strap and lengthens its track, so those devices keep two fingers in each row.

With the output risers moved inwards in that trial, each load stayed centred on its riser, so the two bottom plates of a slice came closer than the kit's 1.2 um spacing of capm and Magic flagged capm.11 as well. Each load's centre now keeps at least half its width plus 1.4 um from the slice's centre line.

The wiring comes from the structure more than from the columns: a channel below and above every row, three stacked link channels and risers over the full height of the slice. Rows flipped in pairs so that they share a channel, with node A's pins in one channel and the output rows packed together, are the next step for the wiring.
