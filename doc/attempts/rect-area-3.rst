.. ============================================================================
.. rect-area-3.rst   rectifier drawing, third size reduction
.. ============================================================================

=====================================
Rectifier drawing, attempt 3
=====================================

1 Change
========

Attempt 2 with the clamp's replica diode (six 6/1 um fingers between two dummies) moved from
its own row into the row of the threshold columns, to the right of their end tap, where the
33 um tall array left 31 um of the width free. Its three nets add three tracks above that row,
and the row of its own goes.

2 Run
=====

As for attempt 1, and ``signoff sim signoff/rssi.toml sweep --corner tt`` on the extracted
chain.

3 Figures
=========

The table gives the size of the cell and of the chain.

============================  ====================  ====================
Figure                        Attempt 2             Attempt 3
============================  ====================  ====================
rectifier cell                79.9 x 161.6 um       79.9 x 152.2 um
chain                         867.0 x 434.4 um      867.0 x 425.0 um
signoff run                   SIGNOFF PASS          SIGNOFF PASS
f_high at ss_hot_hirc         15.123 MHz            15.123 MHz
sweep at tt, err_db           0.299 dB              0.299 dB
sweep at tt, err_silent_db    0.105 dB              0.105 dB
============================  ====================  ====================

The ac and noise figures are those of attempt 2 to the last digit, and the sweep differs in the
fourth digit (slope 11.63 mV/dB, lim_var_db 0.0015 dB, 22 minutes a run). The cell is 42% smaller than
before attempt 1 and was kept. The NMOS array still leaves 31 um of its row free, but the pair
row is 52 um wide and cannot stand beside it within the 66 um of the output mirror rows.
