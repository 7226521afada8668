.. ============================================================================
.. band-1.rst   first attempt at band-edge margin, rectifiers above taps
.. ============================================================================

=====================================
Upper band edge, attempt 1
=====================================

1 Change
========

The rectifiers were packed at 85.9 um from the left while the gain stages sit at 73 um, so the
met4 links from the taps ran 30 to 149 um, with the p and n links of a tap on adjacent levels
3 um apart. The stage row is now drawn upside down, so that each stage's tap MIMs face the
rectifier row, and each rectifier is centred on the spines of its own tap (RECT1 turned over
above the chain input's tap and the LNA). Each link is a short met3 riser and a met4 jog in the
2.5 um gap between the rows, the p and n jogs of equal length. The stage pitch follows the
rectifier where the rectifier is the wider.

The first placement ordered each stage's tap spines to match its rectifier's inputs, which put
each tap spine beside the gate spine of the opposite phase. The order tp beside gp and tn beside
gn was restored, and the links cross once in the gap.

2 Run
=====

``make extract`` and ``signoff sim signoff/rssi.toml ac --corner ss_hot_hirc`` on the working
tree of commit e5bdb74 before its gain-stage change (attempt 2), with the 79.9 um rectifier.

3 Figures
=========

The upper band edge at ss_hot_hirc rose from 15.39 MHz to 15.78 MHz with the first order and to
15.88 MHz with the tap order restored. The aim of 17.5 MHz was not reached. The chain grew to
989.8 um wide, because the gain pitch followed the 82.4 um rectifier.
