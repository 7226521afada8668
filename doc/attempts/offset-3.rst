.. ============================================================================
.. offset-3.rst   third rectifier matching attempt on the offset row
.. ============================================================================

=====================================
Offset row, attempt 3
=====================================

1 Change
========

Attempt 1 with the first cell's output mirror (four diode and eleven output units of 4/8 um),
to win back the settling. The 1.5/3 um pairs and the stacked NMOS bias and threshold PMOS were
kept. In rect_mc (60 samples at tt) IR holds 1.04%, the mid-law error 1.39% and the top error
1.01% of IR.

2 Run
=====

``signoff sim CONFIG offset --corner tt --samples 30 -j 3`` and ``sweep`` at the five
corners, schematic, on a scratch configuration that differs from signoff/rssi.toml only in
this rectifier netlist. The offset run took 47 CPU minutes.

3 Figures
=========

The table gives the figures of the 30 samples and of the sweep.

=============================================  ===========
Figure                                         Value
=============================================  ===========
dev_db, worst (sample 10)                      0.99 dB
samples beyond 1 dB                            0
dev_signed_db, mean and sigma                  -0.012 dB, 0.346 dB
dev_m20_db, mean and sigma                     +0.075 dB, 0.424 dB
err_silent_db, five corners                    0.11 to 0.58 dB
drift at -20 dBm, five corners                 0.05 to 0.28 dB
slope_mv_db, five corners                      10.1 to 14.1
=============================================  ===========

The settling and the silent error return to those of the first cell, but the sigma at
-60 dBm is 0.35 dB and the worst sample sits 0.01 dB inside the row. Attempt 1 was kept,
because it holds the row with 0.2 dB to spare. The two differ only in the mirror units, so
the choice stays open.
