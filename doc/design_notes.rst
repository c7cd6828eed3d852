Design notes
============

Each note records a design failure met on the schematic, its cause and the fix. Figures name the bench and corner that made them. Every one comes from the schematic, run with ``signoff sim``.

Reset residual at ss_cold
-------------------------

The first cut had reset switches M9 and M12 of 1.5/0.15 um. At ss_cold the output that fell in the previous evaluation was still 6.6 mV short of vdd at the next clock edge, because each output carries about 95 fF once the gates of M5, M10 and M11 are counted. That residual outweighed a 5 mV overdrive, so every slice repeated its previous decision and the delay bench at ss_cold gave no figure. The switches are now 4.5/0.15 um. The delay bench then gives 1.82 ns at most at ss_cold.

Hysteresis from the hold latch
------------------------------

The first cut drove the vss-side NMOS of each NAND2 straight from the comparator outputs. The channel of that NMOS is inverted whatever the held state, but the PMOS of the same input and the drain of the stacked NMOS are not. Both outputs dip towards 0.9 V during an evaluation, so the load seen by a regenerating node still depended on the held decision. On the first cut the offset bench gave a hysteresis of -4.5 mV on the middle slice at tt, against a budget of 1 mV, and -21 mV at ss_cold, where the reset residual above added to it. Each latch input now passes through two inverters. The first is the only load on the comparator output, and its output starts low in every reset phase, so its load no longer depends on history. With the buffers the offset bench reports no hysteresis at the resolution of its bisection (29 uV) in all 30 samples at tt.

Triode headroom of the quad
---------------------------

With the quad at 8/0.8 um, node A reached 143 mV at the slope instant at ss_cold, 1.10 times half the smallest quad overdrive (headroom bench, ss_cold). Widening the quad to 10/0.8 um lowers node A to 123 mV, a ratio of 0.94. The note on the quad device gives the figures at every corner.

Balanced-mode model against the transistors
-------------------------------------------

Equation 20 passes the output imbalance to node A through Csum/Cgs5, which treats node A as capacitive. The slope window does not see that, because node A settles in a few picoseconds, so the model solves the same KCL with conductances: the quad's Gm2 divides between its own conductance G_A and the conductance of the M5 and M7 stack. The capmodel bench of one ``signoff run`` gives these figures for 2 fF on one output.

=========  ============  ===============  ==================  =================  =========
Corner     Equation 20   Model            Resistive ratio     Transistors        Error
=========  ============  ===============  ==================  =================  =========
tt         215.6 mV      77.8 mV          1.75                59.4 mV            30.9%
ss_cold    161.5 mV      57.2 mV          1.82                51.7 mV            10.6%
ff_hot     248.1 mV      93.4 mV          1.71                61.2 mV            52.6%
=========  ============  ===============  ==================  =================  =========

The model is met at ss_cold and misses the specification's 25% at tt and ff_hot, always on the high side. We have not found the cause. A likely one is that every quantity is read at one instant, while the outputs and node A keep moving until the decision is made, and the error grows with the output slope. With the first-cut quad (8/0.8 um) the bench gave 53% at tt, so the error also depends on the sizing. The slope rule and the form were fixed before the first comparison and are not tuned. The row is in the pending list.

Offset far above the specification
----------------------------------

The offset bench gives an offset sigma of 13.3 mV (upper), 14.4 mV (middle) and 13.3 mV (lower) over 30 samples at tt, against the specification's 7 mV. The contribution table shows the cause. The latch NMOS M5 and M6 refer to the input with 4.45 mV per mV and the switches M7 and M8 with 2.7 mV per mV, because the triode quad's Gm2 is small against its conductance G_A. The latch PMOS M10 and M11 follow with 0.84 mV per mV, on the poor matching of pfet_01v8_lvt. Larger latch devices cost output capacitance, which raises the comparator's charge per decision and slows it, so the fix must be chosen together with the power and delay rows. The rows are in the pending list.

Drawn bank
----------

The figures of this section come from the bank drawn by ``layout/draw_bank.py`` and extracted with parasitics "c", except where a figure is marked as the schematic's. ``make layout``, then ``signoff extract signoff/bank.toml comparator_bank`` and ``python3 layout/imbalance.py`` give each node's wiring capacitance and the difference within each pair.

=======  ==============  ===============  ==============  =====================  ==============  =====================
Slice    outp wiring     outp less outn   a_left wiring   a_left less a_right    b_left wiring   b_left less b_right
=======  ==============  ===============  ==============  =====================  ==============  =====================
upper    31.115 fF       -0.0015 fF       20.563 fF       0.0263 fF              12.666 fF       0.0042 fF
middle   31.117 fF       0.0010 fF        20.564 fF       0.0184 fF              12.666 fF       0.0042 fF
lower    31.118 fF       0.0034 fF        20.555 fF       0.0105 fF              12.666 fF       0.0042 fF
=======  ==============  ===============  ==============  =====================  ==============  =====================

The outputs of every slice match well inside the plan's 0.03 fF. With no mismatch the bank_offset bench puts the middle slice's threshold at 0.069 mV on the extracted bank and at -0.049 mV on the schematic (``signoff sim signoff/bank.toml bank_offset --corner tt --samples 0``, with and without ``--schematic``). Over the 30 fixed-seed samples at tt the offset sigma is 14.55 mV extracted (``signoff run signoff/bank.toml -j 2``) against 14.47 mV on the schematic (``signoff sim signoff/bank.toml bank_offset --corner tt --schematic -j 2``), so the drawing adds almost nothing to the offset, which stays over the specification's 7 mV for the reasons of the note above.

Crossing tracks unbalanced the outputs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the cross-coupled rows each net has pins on both sides of the slice's centre line. The first routing gave every net one riser, so a net's track crossed the centre line in some channels and shared them with its partner on the next track. Extraction then gave outp 0.48 fF less than outn in every slice, with node A at 0.37 fF and node B at 0.41 fF, and on that bank the delay bench at tt saw no slice's q rise at 5 mV overdrive. Every net now has a riser on each side, mirrored with its partner's, and each pair crosses the centre line in two stacked links between vss tracks, where the net that jumps the other in met3 alternates. Dummy gates are tied towards the row's outer end, so the rows are exact mirror images.

Output risers side by side
~~~~~~~~~~~~~~~~~~~~~~~~~~

With the risers of outp and outn in neighbouring columns, the extraction put 8.6 fF between the two outputs of a slice, which counts twice while they regenerate. A vss riser now stands between them and the coupling is 4.1 fF, most of it in the links and the rows of M10 and M11.

Delay on the extracted bank
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The drawn wiring is far larger than the schematic's former estimate of 1.5 fF an output and 0.5 fF at nodes A and B, and the delay row now misses at both slow corners. The delay bench (``signoff sim signoff/slicer.toml delay --corner CORNER``, and with ``--schematic``) gives these ranges over the six trials.

=========  ==================  ==================
Corner     Schematic           Extracted bank
=========  ==================  ==================
tt         1.22 to 1.32 ns     1.51 to 1.62 ns
ss_cold    1.66 to 1.81 ns     2.10 to 2.24 ns
ss_hot     1.75 to 1.91 ns     2.21 to 2.36 ns
=========  ==================  ==================

On a scratch copy whose configuration set ``extracted`` to this netlist less some of its capacitors, the ss_hot range fell to 1.88 to 2.07 ns without the output wiring and to 2.09 to 2.27 ns without the wiring of nodes A and B, so the outputs cost most of the time. The first routing, with one riser a net, carried 20.5 fF on each output, so the mirrored risers and links that match the outputs cost about a third of their wiring. This is not fixed: either the sizing buys back about 0.4 ns at ss_hot or a tighter plan shortens the output risers. Moving riser columns alone shifted capacitance between the outputs and nodes A and B without lowering the total.
