.. ============================================================================
.. band-3.rst   third attempt at band-edge margin, quiet track between inputs
.. ============================================================================

=====================================
Upper band edge, attempt 3
=====================================

1 Change
========

After attempt 2 the largest p-n coupling left on a tap was in the rectifier, whose inp and inn
met2 tracks ran side by side at 0.6 um pitch under the pair row, with vss beside inn only. The
tracks now run in the order inn, vss, inp, so the quiet track separates them and both sides see
vss.

2 Run
=====

``make extract`` and ``signoff sim signoff/rssi.toml ac --corner tt,ss_hot_hirc -j 2`` on
commit 5d08b07 (extracted), and ``python3 scripts/node_caps.py
build/extracted/rssi_chain_reduced.spice``.

3 Figures
=========

The p-n coupling of each tap fell from 8.0 to 3.2 fF, and the upper band edge rose from 18.03 to
18.20 MHz at tt and from 16.28 to 16.42 MHz at ss_hot_hirc. The aim of 17.5 MHz is not reached
by the drawing.

4 What load remains
===================

Wiring was removed from copies of the extracted netlist of attempt 2, and the ac testbench was
run at ss_hot_hirc on each. The table gives the upper band edge.

======================================  =============
Wiring removed                          f_high (MHz)
======================================  =============
none                                    16.28
tap p-n coupling                        16.86
tap nodes to vss                        17.26
all wiring of the tap nodes             18.19
gate nodes to vss                       17.14
all wiring of the gate nodes            17.49
stage outputs to vss                    17.18
all wiring of the stage outputs         18.06
tap, gate and output wiring together    23.83
======================================  =============

No single group of wiring holds the missing 1.1 MHz. What remains on the tap and gate nodes is
mostly the MIM bottom plates (about 21 fF a tap node and 25 fF a gate node to vss), which no
routing removes, and the rectifier's input load. A bottom plate moved to the driving side loads
the stage output by the same amount, because each MIM is 1.2 pF in series with about 0.15 pF.

The rectifier's first tail-balance capacitors of 14 fF (design note 3.10) then added about
22 fF of pin load a side to each tap, and the upper band edge at ss_hot_hirc fell to 15.37 MHz
(commit 82af0e7, same run), or 15.54 MHz with the MIMs beside the pairs. With the 2.8 fF
balance set on the extracted chain it is 16.18 MHz (commit 2afca50). A tap MIM of half the area (0.6 pF, with its bottom plate) gave 15.98 MHz on an
edited copy of the 15.37 MHz netlist, at the cost of about 0.8 dB of signal at each rectifier and a tap
high-pass pole near 1.5 MHz. It changes the tap network away from a copy of the stage input,
so it is left for its own review.
