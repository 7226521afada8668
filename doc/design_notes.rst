.. ============================================================================
.. design_notes.rst   design failures met on the way, with cause and fix
.. ============================================================================

==============
Design notes
==============

Each note gives a failure met while the first transistor-level chain was built, its cause and
the fix now in the netlists. Figures come from the block testbenches under benches/blocks/ or
from signoff sim runs of the chain schematic, as named.

1 Gain stage
============

1.1 Gain lost at the slow hot corner
   With plain mirrored tails of 15 uA the stage gave 7.7 dB at ss_hot_lorc against 9.6 dB at
   tt (gain_ac.sp). gm falls with temperature while RD falls at low poly sheet, and gm times RD
   is only about 5, so stronger degeneration could not hold the gain. Each tail now has a
   res_high_po RT in its source. The tail current then rises with temperature and with low
   sheet resistance, and the stage stays between 9.66 and 10.48 dB over the five corners.

1.2 Mirror ratio off by the narrow-width effect
   A 2/2 diode into a 12/2 tail gave 17.4 uA for 15 uA. RT now sets the tail current, which
   is tuned at tt.

1.3 Model warnings at L = 1 um
   At ss the nfet_01v8 model warned of a negative Eta0 for devices of exactly 1 um length. The
   tails moved to L = 1.2 um.

2 LNA
=====

2.1 Noise at ss_hot_lorc
   A 240 um pair gave 7.06 nV/rtHz at ss_hot_lorc (lna_ac.sp). The pair is now 280/0.5 um,
   giving 6.95 nV/rtHz, at the cost of 1.12 dB of input loss at ff_cold_lorc (budget 1.2 dB).

3 Rectifier and RSSI load
=========================

3.1 Pair ratio
   Pair devices of 1 um and 5 um width gave a 1:6.5 ratio for 1:5, by the narrow-width effect.
   Both sides are now built from identical 1/0.5 um units.

3.2 Output compliance
   A weak-inversion output mirror of L = 2 um lost 2% of its current 0.76 to 0.81 V below vdd
   by channel-length modulation. A cascode was added. With its body at vdd, body effect then
   ate the room and the output fell 0.11 V short of vdd - 0.3 V at ss_cold_hirc. The cascode
   now sits in its own n-well tied to its source (rect_out_dc.sp).

3.3 Output mismatch
   A weak-inversion lvt mirror showed about 6% sigma. Moderate-inversion 4/8 um units brought
   the whole rectifier to about 1.6% of IR at tt. Section 3.6 gives the later work.

3.4 Pedestal
   Cancelling the zero-input current with a copy of the large-device current left those
   devices about 50 mV of Vds at ss_cold. The large devices now drain to vdd, and a replica
   current of 0.4 I0 sets a threshold above the 0.33 I0 that the small devices draw at zero
   input, so no pedestal reaches isum.

3.5 Load settling
   A second RC section of 35 kohm with two MIM plates loaded Cout and settled in 4.56 us at
   ss_hot_hirc (load_ac.sp). It is now 57 kohm with one plate, settling in 4.0 us.

3.6 Rectifier mismatch at -60 dBm
   The offset row missed by up to 2.1 dB. A scratch copy of the offset testbench that also saved
   each rectifier's output current and each tap's 10 MHz amplitude was run over the same 30
   samples (-60 dBm, no DC, schematic). At -60 dBm the taps carry 0.3, 1.7, 5.2, 16, 46, 136,
   361, 556, 581 and 635 mV peak, so RECT6 sits in the middle of its law, RECT7 near its top and
   RECT8 to RECT10 at the limited swing. The table lists the sigma of each contribution.

   ===============================  ==========  ==========
   Contribution (dB of RSSI)        First cell  Now
   ===============================  ==========  ==========
   whole deviation                  0.69        0.31
   RECT2 (zero input)               0.22        0.00
   RECT6 (mid law)                  0.43        0.19
   RECT7                            0.21        0.09
   RECT8 to RECT10, each            0.15-0.19   0.06-0.10
   stage gain, each                 0.04-0.13   0.04-0.13
   ===============================  ==========  ==========

   The worst sample of the first cell (+2.09 dB, sample 3) had RECT2 leaking about 0.25 uA at
   zero input (+1.23 dB) and RECT6 reading +0.54 dB. The worst negative one (-1.08 dB, sample
   15) was RECT6 at -0.75 dB with RECT7 and RECT8 at -0.27 and -0.24 dB, while every stage gain
   stayed within 0.1 dB of nominal. The rectifiers, not the gain stages, set the deviation.

   The cause was found in rect_mc by giving every device but one group a mult of 10^6, which
   removes its mismatch and leaves its current. The table gives the sigma of the full-wave step
   IR, of the error at mid law (150 mV peak) and at the limited swing (550 mV peak), all in % of
   IR, for the first cell (60 samples a group).

   ==========================  =====  =======  =====
   Group                       IR     mid law  top
   ==========================  =====  =======  =====
   pairs (0.5 um2 units)       0.25   3.87     0.92
   NMOS tails and replica      0.82   0.58     0.76
   threshold PMOS              0.56   0.57     0.57
   output mirror               1.20   0.56     1.07
   ==========================  =====  =======  =====

   A pair offset moves the edge of its half-wave, and between onset and saturation the mean
   output follows that edge directly. With 0.5 um2 units in weak inversion this gave 4.1% of IR
   at mid law, and it also moved the zero-input pedestal (0.33 I0) against the threshold
   (0.4 I0), so a few rectifiers in 100 leaked tens of nA and one in the chain run 0.25 uA. The
   pair units became 1.5/3 um, the NMOS bias and the threshold PMOS columns of two units in
   series, and the mirror units 6/12 um. rect_mc then gave 0.78% of IR for IR, 1.4% at mid
   law, 0.78% at the top and at most 1.3 nA at zero input. The offset row then holds 0.79 dB at
   worst, with a sigma of 0.31 dB at -60 dBm. In the worst sample (9, +0.79 dB) RECT6 reads
   +0.48 dB and RECT7 to RECT10 +0.07 to +0.13 dB, and the LNA and G1 to G4 together put
   0.17 dB more signal on RECT6's tap, so RECT6 still carries most of the deviation.

   The longer pair units take the pairs into moderate inversion, which widens the law (0.90 of
   IR at 500 mV peak against 0.83), so the RSSI slope rises from 10.6 to 11.9 mV/dB at tt. The
   tap load rises from 13 to 92 fF a rectifier and the upper band edge at ss_hot_hirc falls from
   30 to 19 MHz. The units are 1.5/2 um since note 6.18, with 1.59% of IR at mid law.

3.7 Mirror area against settling
   The gate area of the output mirror sits on node small, which reaches the diode's operating
   point only through the net rectified current, so it sets the settling near the law's onset.
   The sweep reads each 4 us step over its last 1 us and shows the lag as silent error. The
   table gives the silent error of the sweep for the cells that were tried (schematic).

   ================================================  ==========  ============
   Pairs and mirror (bias and threshold stacked)     tt          ss_cold_hirc
   ================================================  ==========  ============
   first cell: 1/0.5 pairs, 4/8 mirror, unstacked    0.19 dB     0.57 dB
   1/0.5 pairs, 4/8 mirror                                       0.62 dB
   1/2 pairs, 6/12 mirror                            0.44 dB
   2.4/1.2 pairs, 6/12 mirror                        0.43 dB     0.98 dB
   2.4/1.2 pairs, 6/12 diode, 4/8 outputs            0.27 dB     0.78 dB
   1.5/3 pairs, 4/8 mirror                           0.19 dB     0.58 dB
   1.5/3 pairs, 6/12 mirror                          0.43 dB     0.53 dB
   ================================================  ==========  ============

   A larger mirror lags, and the wider law of the 1.5/3 um pairs spreads the lag over more of
   each stage. With the 6/12 um mirror the reading at -20 dBm drifts by 0.5 to 1 dB over its
   window at the five corners, against 0.05 to 0.28 dB with the 4/8 um mirror, whose offset
   sigma is 0.35 dB against 0.31 dB (doc/attempts, attempts 1 and 3). The mirror cannot grow further at the plan's currents, and a stronger
   inversion would cost the pairs' drain room and the output compliance at ss and -40 C.

3.8 Slow turn-on of the output mirror
   With the input below the threshold the diode carries nothing, and the threshold source
   pulls node small to within 0.15 V of vdd. Every rectifier that turns on must then slew the
   gate area of its mirror (about 4 pF) over 0.5 to 0.6 V with the little current by which
   the pairs exceed the threshold. At ss_cold_hirc this took 4 to more than 12 us a level,
   so the silent staircase read its odd levels low, and the readings alternated by about
   +-0.5 dB around the line. The extracted chain, with more capacitance on node small, gave
   an error of 1.10 dB there with 6 us a level, and 0.56 dB only after 12 us. A PMOS clamp
   (xmclamp) now sinks the threshold's excess from node small once the diode falls to about
   1 nA, so node small rests 0.39 V below vdd at ss_cold_hirc instead of 0.14 V. Its gate
   comes from a replica of one mirror unit and a wide diode in series, fed with ib/16, which
   makes a translinear loop: the clamp current times the diode current is set by the bias
   current alone (about 5e-17 A2), and the clamp takes under 1 nA once the diode carries
   100 nA. A 12 us-a-level silent staircase at ss_cold_hirc on the schematic then reads an
   error of 0.18 dB after 6 us, 0.08 dB after 8 us and 0.04 dB after 10 us a level. Each
   sweep level now holds 8 us, and the extracted chain at ss_cold_hirc reads 0.19 dB on the
   silent staircase and 0.27 dB with the noisy readings (err_db), against 0.82 and 1.10 dB
   without the clamp.
   The clamp leaves 0.3 to 7 nA at zero input at the five corners (rect_out_dc), and
   rect_mc gives 1.5 to 4.3 nA over its 30 samples.

3.9 Leakage and compliance at ff_hot_lorc
   At the crossing corner ff_hot_lorc (ff, 1.62 V, 85 C, low passives) rect_out_dc gives 80 nA at
   zero input and a compliance of 234 mV. The table gives the operating point at zero input
   against tt (rect_out_dc testbench, schematic, isum at 0.6 V).

   ===================================  =========  ============
   Quantity                             tt         ff_hot_lorc
   ===================================  =========  ============
   node small below vdd                 218 mV     178 mV
   Vsd of the two threshold units       145, 73    108, 70 mV
   threshold current (0.497 uA sat.)    0.460 uA   0.391 uA
   pedestal of the two small devices    0.407 uA   0.409 uA
   clamp current                        53.8 nA    10.1 nA
   diode current                        0.93 nA    28.5 nA
   output current                       2.65 nA    80.2 nA
   ===================================  =========  ============

   At 85 C the lvt diode carries nanoamperes with little more than 0.1 V on it, so node small
   sits close to vdd, and the threshold columns, at 0.26 V of overdrive, give only 79% of their
   current with 0.18 V across them. That is below the pedestal, and the diode supplies the rest.
   The diode itself bounds any mend. Its four 6/12 um units carry 2.2 nA at 50 mV and 3.5 nA at
   70 mV, so a 10 nA output needs node small within 70 mV of vdd, where even a source in weak
   inversion gives at most 90% of its current. The three attempts (doc/attempts, crossing-1
   to crossing-3) reached 30, 21 and 12 nA, the last with a threshold of 0.5 I0 and no clamp,
   and each lost the IR matching (0.77 to 0.90% against 0.65%). The cell is unchanged.

   The compliance at ff_hot_lorc is set by the output mirror. A 6/12 um unit at 185 nA loses 2%
   of its current below 211 mV at ff_hot_lorc (194 mV at tt, 176 mV at ss_cold_hirc), and the
   cascode in triode adds about 23 mV. Units of W/L near 1 bring it inside 200 mV (attempt 3,
   199 mV) but lower the diode voltage, which raises the leakage above.

3.10 Saturated output against frequency
   A saturated rectifier's mean output rose with frequency, roughly as its square, so the RSSI
   of the chain schematic read up to 2.13 dB low at 8 MHz and 2.13 dB high at 12 MHz against its
   10 MHz reading at tt (sweep_freq). rect_freq gives the mean output of the cell at tt with a
   sine on vb and the output held at 0.7 V. The table lists it before and after the fix. In
   the tables of this note "now" is the cell with the first 14 fF balance, before its value
   was set on the extracted chain (last paragraph).

   =====================  ======  ======  ======  ======  ======  ======
   Output (uA) at MHz     1       5       8       10      12      20
   =====================  ======  ======  ======  ======  ======  ======
   600 mV, first cell     1.716   1.768   1.849   1.917   1.993   2.334
   600 mV, now            1.715   1.748   1.786   1.810   1.829   1.865
   300 mV, first cell     1.360   1.379   1.409   1.436   1.467   1.612
   300 mV, now            1.359   1.370   1.385   1.395   1.406   1.423
   =====================  ======  ======  ======  ======  ======  ======

   The pair current is I0 on average at every frequency (1.2445 uA), but the small device's
   share of it grew. At 600 mV peak its mean drain current was 0.565, 0.590, 0.602, 0.617 and
   0.680 uA at 1, 8, 10, 12 and 20 MHz, while the five large units fell from 0.679 to 0.565 uA.
   Each tail follows the higher of its two inputs at twice the IF, over 0.43 to 0.70 V. While the
   small device conducts, the gate capacitance of the five large units hangs between the rising
   tail and the falling opposite input (48 fF for the five units in weak inversion at +0.3 V of
   input, against 5 fF for the small device at -0.3 V). The pair current above I0, fitted against
   the tail's dV/dt, gives 59 fF of tail load in the small device's half-wave and 15 fF in the
   large units' half-wave at 10 MHz (72 and 19 fF at 1 MHz). At 10 MHz the pair current in the
   small device's half-wave swung from 0.36 to 2.42 uA as the tail rose at up to 16.4 V/us
   (59 fF x 16.4 V/us = 0.97 uA against I0 = 1.25 uA), and the tail fell at only 7.9 V/us,
   because the small device cannot sink the charge back. The tail was left 34 mV above its
   1 MHz path at the crossing, so the large units turned on late and their share went to the
   small device. In the large units' half-wave the current stayed within 0.95 to 1.51 uA.

   A capacitor from each tail to the small device's own input acts only in the large units'
   half-wave, because it carries nothing while the small device conducts, so it balances the two
   half-waves. With 0, 5, 10, 16, 18, 20 and 25 fF the 8 to 12 MHz span of the 600 mV sine
   output was +7.5, +6.1, +4.3, +1.3, +0.1, -1.2 and -5.0%, while 50 fF from each tail to vss
   gave +7.0%. With 18 fF the fitted tail load became 51 and 54 fF in the two half-waves.

   A sine is not what the rectifier sees in the chain, and 18 fF turned the chain's error over
   (+0.85 dB at 8 MHz and -0.91 dB at 12 MHz at -15 dBm). A limited stage output has steeper
   crossings than a sine of the same peak, and through its output pole and the tap it reaches
   the rectifier 4.4% smaller at 12 MHz than at 8 MHz (481 and 460 mV peak). rect_freq therefore
   also drives the rectifier from a limiting rssi_gain through a tap as in rssi_chain. There the
   span from 8 to 12 MHz was +5.9% for the first cell, and +0.8, +0.3, -0.2 and -2.3% with 12, 13,
   14 and 18 fF. The cell then had two cap_mim_m3_1 of 2.5 x 2.5 um (14.0 fF), xcta from inp to
   taila and xctb from inn to tailb, with their bottom plates on the tails. The table gives the
   chain's error against its 10 MHz reading (sweep_freq, schematic, tt).

   ===========  ============  =============  ==========  ===========
   Level        8 MHz, first  12 MHz, first  8 MHz, now  12 MHz, now
   ===========  ============  =============  ==========  ===========
   -75 dBm      -0.40 dB      +0.37 dB       +0.06 dB    -0.16 dB
   -70 dBm      -0.58 dB      +0.52 dB       +0.04 dB    -0.12 dB
   -45 dBm      -1.26 dB      +1.23 dB       +0.09 dB    -0.13 dB
   -20 dBm      -1.97 dB      +1.97 dB       +0.07 dB    -0.11 dB
   -15 dBm      -2.13 dB      +2.13 dB       +0.05 dB    -0.10 dB
   worst level  -2.13 dB      +2.13 dB       +0.09 dB    -0.19 dB
   ===========  ============  =============  ==========  ===========

   The RSSI slope at 10 MHz falls from 12.05 to 10.45 mV/dB, because the saturated output no
   longer carries its frequency excess. The table gives the span of the cell's output from 8
   to 12 MHz (rect_freq) at each corner.

   ============  =============  ===========  =============  ===========  ==========
   Corner        600 mV, first  600 mV, now  300 mV, first  300 mV, now  stage, now
   ============  =============  ===========  =============  ===========  ==========
   tt            +7.53%         +2.36%       +4.05%         +1.49%       -0.15%
   ss_hot_lorc   +8.21%         +3.40%       +3.62%         +0.70%       +0.72%
   ss_hot_hirc   +7.99%         +0.69%       +3.80%         -0.07%       -2.29%
   ss_cold_hirc  +7.15%         +0.99%       +4.25%         +1.63%       -1.09%
   ff_cold_lorc  +7.08%         +3.47%       +4.26%         +2.61%       +1.33%
   ============  =============  ===========  =============  ===========  ==========

   Behind the stage the first cell gave +5.9% at tt. The two ss_hot corners differ only in their
   passives and lie 3% apart behind the stage, so much of the residual at the corners comes from
   the MIM, which does not track the gate capacitance that it balances (11.5% at the cap
   corners). At tt the fitted tail load is 53 and 45 fF in the two half-waves at 10 MHz, and the
   small device's share 0.565 and 0.582 uA at 1 and 10 MHz.

   The capacitors raise the differential pin load at zero input from 89.6 to 112.0 fF
   (rect_law cin_ff), because the tail then moves against the input. On the chain schematic the
   upper band edge falls from 27.0 to 25.4 MHz at tt and from 23.7 to 21.9 MHz at ss_hot_hirc
   (ac), and the sweep's err_db is 0.13 to 0.15 dB at the five corners. The DC figures are
   unchanged (rect_out_dc, rect_mc). The capacitors still move the seeded mismatch draws of
   the other devices, wherever they stand in the cell (sample 1's IR moves from 1.9947 to
   2.0019 uA with the same nominal), so rect_mc gave between 0.63% and 0.93% for IR over 30
   samples of one DC circuit, depending on the draws. A sigma over 30 samples scatters by about
   13%, so the matching figures of two netlists are not compared.

   Large units of a quarter or a half of the area, with W/L kept, would cut the asymmetry and
   the pin load (47.6 and 62.2 fF), but the narrower units lose current by the narrow-width
   effect. The small device's share at zero input then rose from 0.164 to 0.189 and 0.179 at tt
   (0.213 and 0.196 at ss_cold_hirc), so that the two pairs draw up to 0.43 I0 against the
   0.4 I0 threshold, and the zero-input output rose from 2.6 to 14 and 6.3 nA at tt (0.3 to 95
   and 19 nA at ss_cold_hirc).

   On the extracted chain the 14 fF balance overcompensated: -20 dBm read 2.1 dB high at 8 MHz
   and 2.2 dB low at 12 MHz (``make frequency``, extracted, tt). The drawn rectifier's tails
   carry about 40 fF of wiring that the schematic lacks (15.6 fF to vss and 10.7 fF between
   taila and tailb in Magic's extraction), and with the new drawing the chain without any
   balance is already within 0.62 dB at tt. A sweep of the MIM on the extracted chain put the
   zero of each level between 0 and 3.3 fF, and a MIM of 1.0 x 1.0 um (about 2.8 fF) brought the
   three levels at tt within 0.33 dB (doc/attempts, rect-freq-1 to rect-freq-3).

   The pair units are 1.5/2 um since note 6.18, so the large units' gate capacitance is a third
   smaller, and the cell carries no MIM. The parasitic was isolated on the drawn cell, carved out
   of the extracted chain and run in rect_freq's deck behind a limiting stage, with units of
   1.5/1.5 um at tt. Without the MIMs the span from 8 to 12 MHz was -1.13%. It became +0.54% with
   the 10 fF between taila and tailb removed, +0.08% with the tails' capacitance to vss removed
   and +2.43% with all of the tails' wiring removed, against +2.46% for the schematic cell. The
   tails' wiring therefore balances the half-waves on the drawn cell, and the schematic, which
   lacks it, reads high at 12 MHz. That wiring is not symmetric between the two tails (the node
   small couples 3.2 fF to taila and 0.2 fF to tailb in RECT5), and nothing but the drawing sets
   it. The table gives the worst error of the RSSI at 8 and 12 MHz against its 10 MHz reading
   over -75 to -15 dBm (``signoff sim signoff/rssi.toml sweep_freq``, extracted, commit edba009).

   ============  ============  ============
   Corner        8 MHz         12 MHz
   ============  ============  ============
   tt            -0.27 dB      +0.28 dB
   ss_hot_lorc   -0.12 dB      -0.12 dB
   ss_hot_hirc   -0.29 dB      +0.22 dB
   ss_cold_hirc  -0.30 dB      +0.29 dB
   ff_cold_lorc  -0.27 dB      +0.24 dB
   ============  ============  ============

   At -20 dBm the span from 8 to 12 MHz is 0.46 dB at tt, about 0.6% of each rectifier's output
   against the 0.35% budget. With the 2.8 fF MIM and 1.5/3 um units the chain read up to 0.36 dB
   off at tt and 0.57 dB at ss_hot_hirc.

4 Bias
======

4.1 Stacked PMOS diode
   A diode stacked three high gave outputs 4% high at tt by body effect in the lower rows.
   The diode is now eight parallel columns of two 16.4/16 um devices.

4.2 Reference mirror mismatch
   An NMOS mirror stacked two high (L = 40 um) showed 0.168% sigma, above the 0.15% allowed
   for a shared scale. It is stacked three high.

4.3 Slow start-up
   The first bias settled 18 to 23 us after the supply ramp, because a 2.5 uA diode both slewed
   and set the time constant of a gate line of about 50 pF, and vb's 10.8 pF charged through
   the replica's 196 kohm. The PMOS diode now runs at 10 uA, a proportional start-up aid pulls
   the gate line until the current reaches about 90% of final, and vb is driven by a
   unity-gain buffer of the replica with a slew boost. The bias settles within 2.6 us of the
   start of the ramp at every corner (bias_startup.sp). Several aids were dropped on the way:
   an inverter-driven aid overshot the outputs by 50 to 100%, a PMOS-follower aid could not
   pull the gate line far enough at ss and -40 C, and a tail boost whose gate rested at the
   tail voltage leaked 60 to 170 nA until its comparator was flipped and a bleeder added.

4.4 Redirection in a control expression
   In an ngspice control `let`, `>` redirects the output to a file, so a settling test wrote a
   stray file and reported a false settling time. Comparisons in control blocks use gt and lt.

4.5 No place to break the vb buffer's loop
   The buffer's inverting input was the net vb itself, so no testbench could open its loop to
   show the phase margin. The inverting input and the slew sense now read vb on their own port,
   vbsense, which rssi_top ties to vb. The loop testbench breaks the loop there and finds a
   phase margin of 101 to 105 degrees, with unity gain between 26 and 42 kHz, over the five
   corners.

5 Chain
=======

5.1 No gate-node port for the rectifiers
   The stage cells have no port on their AC-coupled gate nodes, so the rectifiers cannot sense
   them. Each rectifier senses its node through a tap equal to a stage input (1.2 pF in series,
   175 kohm to vb). The taps load every stage output and cost about 0.6 dB a stage: the chain
   gives 91.6 dB at tt (ac) where the stages alone add up to about 96.7 dB.

5.2 Transient run time
   The first chain schematic held more than 500 MOS instances, because every matching unit of
   the rectifiers and the bias was its own instance, and a transient took about 20 s of CPU per
   us of simulated time. Parallel units with the same four nodes are now one instance with m
   and mult set to the unit count. The kit scales each device's mismatch by 1/sqrt(w l mult),
   so the merged instance draws the mismatch of the combined device. Instances with distinct
   nodes, such as the bias outputs, stay separate. A transient now takes about 3 s per us, and
   the 53 us sweep takes 3.0 min at tt.

5.3 Noise in the sweep
   A seeded noise source at the input made each low-level reading one random draw: at -70 dBm a
   reading over 2 us had a sigma of about 0.4 dB. The sweep was then run on silent devices, and
   each reading was lifted by the true noise power from the sweep's own .noise run. That estimate
   was wrong twice over. The rectifiers that move at -70 dBm sit after stages 5 and 6 and see
   more noise than the limiter output, and a log detector reads Gaussian noise well below a sine
   of equal power. It gave 1.05 dB of lift at -70 dBm at tt where a seeded transient gives about
   0.1 dB. The sweep now reads -75, -70 and -65 dBm a second time with a seeded trrandom source
   of 2 ns steps at the input-referred density that its own .noise run finds at 10 MHz. The
   period means of v(rssi) in a 40 us noisy run at tt decorrelate over 1.4 to 2.9 us, which
   puts one draw's sigma at 0.1 dB for windows of about 60 us at -75 dBm, 23 us at -70 dBm
   and 12 to 26 us at -65 dBm. The windows are 60, 24 and 12 us. The post script checks the
   source's sigma against the .noise density before it takes the readings.

5.4 Staircase settling
   With 4 us a level the silent staircase read each level while v(rssi) still rose about
   0.12 dB per us, so the silent readings sat 0.1 to 0.2 dB below the settled ones that the
   long noisy windows give, and a mix of the two in one line fit carried that bias. Each level
   then held 6 us. After the rectifier's turn-on was found to take longer at -40 C (note 3.8)
   and was clamped, each level holds 8 us (9 us for the first, from zero). There the clamped
   schematic reads an error of 0.08 dB at ss_cold_hirc against 0.04 dB fully settled.

5.5 Breakpoints of the noise source
   trrandom places a breakpoint at every step, and ngspice cuts the next time step to a tenth of
   the breakpoint spacing and the integration order to one after each. With the source merely
   present (at zero amplitude) the silent staircase took 2.5 times as many points. The source
   is now plain DC until the noisy run, when alter gives it its trrandom function. With no
   breakpoints the silent run is held by its step limit, and a 2 ns limit reads within 0.01 mV
   of a 1 ns one (a 4 ns limit moves the reading by 3 mV), so the silent run uses 2 ns. The
   noisy run keeps about 3,100 points per us and dominates the sweep's 10.6 min at tt.

5.6 Draw sigma of the noisy readings
   The windows of note 5.3 were sized on the first matched rectifier at tt. With the clamped
   rectifier the period means of v(rssi) in the noisy runs of the five corners (schematic and
   extracted, signoff sim sweep) decorrelate over 1.8 to 2.2 us at -70 dBm and 3.2 to 4.2 us
   at -75 dBm, which puts one draw's sigma at 0.11 to 0.17 dB over the 24 us window at -70 dBm,
   0.04 to 0.08 dB over the 12 us window at -65 dBm, and about 0.13 dB over the 60 us window at
   -75 dBm. A sigma of 0.1 dB needs about 50 us at -70 dBm and 110 us at -75 dBm. Every 2 ns
   step of the trrandom source is a breakpoint, after which ngspice cuts its step to a tenth,
   so the noisy runs take about 2,200 points per us against 500 for the silent staircase, and
   those windows would add about 25 CPU minutes to CI. The -70 and -75 dBm windows are kept,
   and the shortfall is listed. The -65 dBm window is now 8 us, where a draw's sigma stays at
   0.1 dB or below. The two halves of each window differ by no more than a draw's sigma, so
   the readings are settled. The source starts 5 us into each noisy run, 3 us before the first
   reading, so the settling before it runs at the silent staircase's speed.

   The noisy staircase now starts at -70 dBm, and -75 dBm has a run of its own at 1.8 V alone,
   because only the wide range reads it and that range is stated at typical. This saves
   68 us of the noisy run at the four other corners.

5.7 CI time of the extracted sign-off
   The first CI run on the extracted chain with the clamped rectifier took 176 CPU minutes
   against the 150 allowed: the sweep 101, the offset testbench 48, startup 13 and ringdown
   11 (times of the runs in build/signoff/rssi). One startup run alone took 2.8 minutes, as
   long as in that CI run. The transient testbenches now use KLU, which took 13% off a noisy run with
   identical time points. ngspice refuses .noise under KLU, so the sweep sets it only after
   its noise run. The offset testbench reads at 6 us with a 4 ns step limit (finding L7), the
   ringdown testbench runs with a 2 ns step limit, where a quiet chain still reads below
   0.002 mV and an oscillating one limits near 600 mV, the -65 dBm noisy window is 8 us, and
   the noise source starts 5 us into each noisy run. A 4 ns step limit was also tried on the
   startup testbench and on the silent staircase and dropped, because it moved the settling
   time by up to 1.5 us and single readings by up to 0.1 dB. A CI run after these changes,
   with two schematic runs of the sweep sharing the machine, still took 180 CPU minutes, but
   the next one, alone on the machine, took 137 CPU minutes and 27 minutes on eight cores
   with the same figures. The time of a run therefore depends on what else runs beside it.

5.8 Paired noisy readings
   One draw's scatter is mostly of first order in the noise: the in-phase noise near 10 MHz
   moves the envelope in proportion. Each noisy run of the sweep is therefore made twice, with
   the same draws and opposite signs, and the two readings are averaged, so every term of odd
   order cancels and the pair keeps only the even-order part, which holds the lift. ngspice's
   trrandom cannot repeat a sequence here, because a deck may not set its own seed, so the
   unit draws (sgauss, seeded by the run's seed, 2 ns apart) are written to a file once and
   both runs play it through an XSPICE filesource with stepped output, scaled to the .noise
   density by vsign. The file holds zeros until the silent staircase is done. The filesource
   sets no breakpoints, so a noisy run takes about 500 points per us, the step limit's count,
   against about 2,200 with trrandom. XSPICE lowers trtol to 1 for the whole circuit, and
   xtrtol keeps it at 7.

   Six draws at tt (`signoff sim signoff/rssi.toml noisy_draws --corner tt`, the testbench of
   `make noisy-draws`, on the extracted chain of commit 749fe71, doc/results/noisy_draws.csv)
   give a sigma of the paired reading of 0.027 dB at -70 dBm over 8 us, 0.025 dB at -65 dBm
   over 4 us and 0.050 dB at -75 dBm over 24 us, where single runs scatter by 0.21, 0.11 and
   0.21 dB. Against silent runs of the same schedules the noise lowers the reading by 0.089,
   0.095 and 0.015 dB. The staircase's -70 dBm level still rises about 0.07 dB in its last
   microsecond and reads 0.19 dB below its settled value at tt, so a lift taken against it sat
   that much too high. The sweep now runs the noisy schedule once on silent devices and takes
   each lift against that run, and lag_m70_db and its kin print how far the staircase reading
   lies below it. err_db takes the noisy readings themselves and was not affected. A first level of 15 us instead of 9 us was tried
   and dropped, because the -75 dBm level was already settled and the -70 dBm level, which
   follows a 5 dB step, read the same.

   With the paired runs the sweep takes 54 CPU minutes over the five corners in CI against 79
   before, and `.ci/run` on a clean clone took 19 min 14 s and 108 CPU minutes.

   The -65 dBm lift of 0.27 to 0.42 dB that the single 8 us reading gave at every corner is not
   seen with pairs, and its cause was not found. Every corner draws the same sequence, because
   the seed is fixed, so one draw's error appears at all of them alike.

6 Layout
========

6.1 Band edge lost at extraction
   The first drawn chain gave 85.5 dB and an upper band edge of 14.6 MHz at tt against 91.9 dB
   and 40.2 MHz for the same chain as schematic (chain testbench, signoff/rssi_chain.toml). The
   tap and gate nodes sit behind 1.2 pF, so every femtofarad there divides the signal, and a tap
   node loads the stage output through its cap. Magic put 13 to 28 fF between the p and n
   sides of each stage: the four 175 um resistors under the MIM column ran 0.6 um apart and
   the signal spines 0.6 um apart for the full height of the stack. The high-impedance
   resistors are now 2.5 um apart, every signal spine has 3 um more space on either side, and a
   spine runs only between the tracks and links it serves. The chain then gave 88.4 dB and
   18.4 MHz at tt.

6.2 Lone via3 below the minimum met4 area
   Where a tap spine and its rectifier's input spine fell on one x, the link between them was
   only the 0.4 um pad of its via3, under the 0.24 um2 met4 minimum. Every via3 pad is now
   0.5 um.

6.3 Extracted transient run time
   The extracted chain holds every drawn unit as its own device, about 1,300 transistors where
   the schematic has about 170 instances with m. The sweep testbench at tt took 27.7 minutes on
   an early drawing against 3.0 minutes on the schematic, and ran past its 15 minute limit. In a
   2 us transient, 40% of the time went to reading the netlist and 60% to the analysis, which
   was 12 times slower at the same number of time points. Dummies away from the pairs were then
   left out and the pair fingers widened, which brought the sweep to 23.3 minutes. The
   rectifier units and the tail units set the count. The main configuration now simulates
   Magic's extraction with the units that share all four nets merged into one instance with m
   and mult (scripts/reduce_extracted.py, run by make extract), as the schematic writes them,
   and with the shorted dummies left out. Every wire capacitor is kept. The 1,262 units of that
   drawing became 174 instances, and an 8 us transient ran in 12.5 s against 10.9 s on the
   schematic. signoff/rssi_chain.toml still signs the drawing off on Magic's own netlist.

6.4 Rectifier drawn for the stacked bias columns
   The rectifier with two 1/16 units in series in every bias column has four times the bias
   area of the first drawing, and its block grew from 45.9 x 131.1 um to 83.9 x 222.7 um. Each
   row of the n and p bias blocks holds two stacked columns on one shared source, and the rows
   interleave the groups that share a gate, so every group has its centroid at the middle of
   its block. The clamp of node small adds one row to each block. The table gives the rows
   from the bottom up, one pair of columns a row in the matched part.

   ======================  ===================================================
   Block                   Rows from the bottom up
   ======================  ===================================================
   n bias (ib)             RA RB PB RA RR AR BP BR AR, then CCCC
   p threshold (rep)       LL, then FT FT FT FT FF TF TF TF TF
   ======================  ===================================================

   R is the reference diode, A and B the tails, P the threshold replica, F the p replica
   diode and T the threshold source. CCCC is the clamp's bias column (xmcb1 to xmcb4), whose
   four units in series fill the width of one row, and LL is the clamp pair (xmclamp1 and
   xmclamp2, gates on clb), which fills half a row. The two clamp rows face each other across
   the edge of the vdd well, so clb stays short, and each stands at the outer end of a matched
   block, where its units sit beside the last matched row. The 15
   output mirror units are too long (12 um) for one row of the block's width, so they sit
   three a row in five rows, each row between two dummies. The four diode units take the rows
   DDO and ODD, whose centroid is the middle unit of the array. The clamp's replica mirror
   unit (xmdrep) takes the place of the right dummy of the first output row, so the mirror
   units keep their surroundings, and its four 9/1 replica fingers (xmcrep) lie in a row of
   their own, between dummies, just below the output mirror. The spines of clb and direp take
   the x of the refmid and pthrmid spines above the rows those serve, so the rectifier keeps
   its width and its inputs, and every tap link is drawn as before. Node small gains one met2
   track, at the clamp pair's row.

   Because the wider rectifiers no longer fit above the gain stages, the rectifiers and the
   stages are each packed along x and every tap reaches its rectifier on its own met4 level of
   the gap between them. With the clamp the rectifier block is 83.9 x 250.6 um and the chain
   is 907.0 x 523.4 um (0.475 mm2), against 907 x 496 um (0.450 mm2) before the clamp and
   0.335 mm2 with the first rectifier.

6.5 Chain testbench stopped at the bias instance
   The chain testbench of the drawn chain gave no value at any corner after rssi_bias gained
   its vbsense input, because the testbench still named the old ports. Its bias instance now
   ties vbsense to vb, as rssi_top does.

6.6 Upper band edge after the matched rectifier
   With the matched rectifier drawn, the extracted chain gives an upper band edge of 14.21 MHz
   at ss_hot_hirc and 14.49 MHz at ss_cold_hirc against the specification's 15 MHz, and 15.42
   MHz at tt (ac testbench, extracted). The first rectifier gave 16.62, 17.17 and 18.48 MHz in
   the same runs. Every tap node sits on a stage output through its 1.2 pF tap cap, so the
   rectifier's input load is the stage's load at 10 MHz. The 1.5/3 pair units put about 90 fF
   of gate load on each tap node where the 1/0.5 units put about 11 fF, and the drawing adds
   about 10 fF of wiring there (104 against 95 fF extracted on t5p). The schematic chain, which
   has no wiring, still gave 20.9 MHz at ss_hot_hirc, so the loss showed only after
   extraction. RD, RS and RT of every gain stage were made 15% lower, which raises the tail
   current by 13% (16.9 uA at tt) and keeps the stage gain and the limited swing. The extracted
   chain then gives 15.25 MHz at ss_hot_hirc, 15.61 MHz at ss_cold_hirc and 16.77 MHz at tt,
   with the gain 0.8 dB lower at every corner, and the supply current at tt rises from 697 to
   729 uA. The margin at ss_hot_hirc is 0.25 MHz.

6.7 Interleaved coupling capacitors
   The p and n MIM units of every coupling pair are now interleaved. In each gain stage the
   column reads tn, tp, gp, gn from the bottom up, so the tap caps and the gate caps each sit
   side by side, and the stage before lands its n output on both inn plates from its own
   spine. The LNA's input bank is two rows in the order p n n p, with the p units in the two
   end columns and the n units in the middle block, so both sides share one centroid. The p
   plates are joined below the bank (gp in met3, inp in met4), and the n top plate is reached
   from the left and its bottom plate led out to the right in the gap above the bank. The
   two tap caps of the LNA and of tap10 already sat side by side and are unchanged, as are
   the resistors and the rectifiers. The chain stays 907.0 x 523.4 um (0.475 mm2), because
   the rectifiers set its width.

   The first gain column had 1.5 um between all plates and joined the two inn plates on a
   spine of their own in the channel. The extracted chain then gave 14.81 MHz at ss_hot_hirc
   (ac testbench, extracted). Adjacent p and n bottom plates added 2.7 fF between t4p and t4n,
   and the join spine put 8 fF more on every n-side stage output. The p-n gaps are now 4 um
   and the join spine is gone, which brought the band edge to 15.20 MHz. In the LNA, the p
   column at the right end of the bank faced the vb spine alone at 2 um, and the reverse
   margin at ss_hot_hirc fell from 98.1 to 73.4 dB. The channel now keeps 5 um from the bank,
   which gives 80.5 dB, against the 20 dB that the plan requires. What is left is mostly an
   imbalance to vss (115 fF on gp, 97 fF on gn), to which the gp joint below the bank and the
   p column beside the ring both add.

   The table compares the chain before and after the change
   (``signoff sim signoff/rssi.toml ac --corner tt,ss_hot_lorc,ss_hot_hirc,ss_cold_hirc,ff_cold_lorc -j 2``,
   extracted, after ``make extract``).

   ============  ==============  ==============  ===============  =================
   Corner        Gain (dB)       f_low (MHz)     f_high (MHz)     Reverse margin
                 before, after   before, after   before, after    (dB) before, after
   ============  ==============  ==============  ===============  =================
   tt            88.30, 88.32    1.531, 1.530    16.77, 16.70     96.0, 80.6
   ss_hot_lorc   83.66, 83.69    2.119, 2.118    18.68, 18.58     95.2, 82.0
   ss_hot_hirc   89.88, 89.88    1.133, 1.131    15.25, 15.20     98.1, 80.5
   ss_cold_hirc  91.26, 91.27    1.222, 1.220    15.63, 15.56     97.3, 80.4
   ff_cold_lorc  84.52, 84.56    2.112, 2.111    19.04, 18.95     96.2, 83.2
   ============  ==============  ==============  ===============  =================

6.8 Planted fault refused by the drawing
   The planted band_low fault drew R1 and the tap resistors 2.85 um wide. After the
   interleave of note 6.7 the wider strips put the t3n and t4n spines on one x, and the
   layout script refused to draw, so the fault's build failed and CI counted it as not
   caught. The fault now draws them 1.41 um wide, the width of the stage's RD, RS and RT,
   which the drawing holds. The extracted ac testbench then gives 63.5 dB and a lower band
   edge of 4.7 MHz at tt and 5.96 MHz at ff_cold_lorc, so band_low fails.

6.9 Common-centroid resistors
   Every resistor pair of the LNA and the gain stages, and the two taps of each stage, are now
   drawn as series segments about one centre, with a dummy at each end of the group. RD of the
   gain stages has four segments a side and every other resistor two. Consecutive segments are
   joined in met1 above and below the group in turn, and the joins on each side nest, the
   innermost nearest, so no join crosses another and the strips need no stagger. The dummies
   beside R1 and the taps tie each head to a vss track, which leaves their bodies free of metal
   under the MIM column. The other dummies are strapped in met1 along their bodies. The table
   gives each group from left to right, where X is a dummy, A and B are the p and n sides of R1,
   RD or RT, C and D the p and n tap resistors, and E is RF.

   ======================  ======================  =====================  ===========   Group                   Order                   Segments (um)          Gaps (um)
   ======================  ======================  =====================  ==================
   Gain R1 and taps        X C A B D D B A C X     0.35 x 87.01           2.5, 3, 5, 3, 3
   Gain RD                 X A B B A A B B A X     1.41 x 15.91           1, 1, 0.6, 1, 0.6
   Gain RT                 X A B B A X             1.41 x 15.01           0.6
   Gain RS                 A A                     1.41 x 3.73            0.6
   LNA R1 and RF           X A E B B E A X         0.35 x 49.51           2.5, 2.5, 2.5, 1
   LNA RD                  X A B B A X             2.85 x 6.815           1.5, 1.5, 0.6
   LNA RT                  A                       5.73 x 3.6             none
   Taps 1 and 10           X C D D C X             0.35 x 87.01           2.5, 8, 2
   ======================  ======================  =====================  ==================

   The gaps are given from the left end to the middle, and the right half mirrors them. A tap or
   R1 resistor is two halves of 87.01 um, 0.98 um shorter in sum than one of 175 um, as the LNA's
   R1 already was, and each RD side is four segments of 15.91 um, whose value is that of the two
   33.05 um segments before within 0.07% at tt. RS sits beside the input pair and the LNA's RD
   and RT beside its diode. In a gain stage, the p and n sides of R1 face each other only at A B
   and B A, two lengths of 87 um at 5 um where one length of 175 um faced at 2.5 um before, and
   those of RD at four lengths of 15.9 um at 1 um where three lengths of 33 um faced at 0.6 um.
   The LNA's A and B
   never face each other, because RF stands between them, and the taps' C and D are 8 um apart.
   The coupling between the gate nodes of a stage fell from 8.7 to 7.2 fF (g4, Magic's
   extraction). In the drawing of attempt 2 (doc/attempts/area-2.rst), the halves of each R1 and
   tap resistor side by side (X C C A A B B D D X, one A-B boundary of 87 um) gave 15.466 MHz at
   ss_hot_hirc, 17.034 at tt and 15.857 at ss_cold_hirc, against 15.479, 17.042 and 15.868 MHz
   with the centroid order (ac testbench, extracted), so the arrangement itself costs nothing in
   the upper band edge.

6.10 MIM over the R1 halves
   A column of four 24.5 um units is 109 um tall, more than the 87 um body of an R1 half, and a
   MIM plate must not cover the heads and joins. C1 and the tap caps of the gain stages are
   therefore 33.15 x 18.1 um units, whose column of 83.5 um fits over the bodies with 1.75 um to
   spare at each end, and nothing but poly lies beneath. With the model's 0.15 um edge bias their
   capacitance equals that of the 24.5 um square within 0.02%. The caps of the taps of the chain
   input and of the limiter output stay 24.5 um squares, because two of them fit over the halves.

6.11 Upper band edge after the smaller floorplan
   The first drawing with the groups of note 6.9, and with the tap of the chain input split from
   the LNA into a block of its own, gave 15.01 MHz at ss_hot_hirc (ac testbench, extracted). The
   wider LNA moved every gain stage to the right of its rectifier, so the met4 links from the
   taps ran up to 65 um longer, and the p and n links of each tap lay on adjacent levels 1 um
   apart, so t5p gained 9.4 fF and t5n 6.2 fF. In the LNA, the tracks of its loads ran about 150 um
   to the channel, and the outn track beside the tg track put 12.8 fF from s1n to the tail
   degeneration node, while the two output tracks side by side put 31 fF between s1p and s1n.
   The link levels are now 3 um apart, and the RD halves of opposite sides 1.5 um (15.18 MHz).
   A quiet track (vdd, vss or a tail node) now runs between the two output tracks and beside
   each, and the LNA's loads and transistors sit at the right under the end of its banks (15.29
   MHz). With the groups narrowed to the MIM column (attempt 2) the chain gave 15.48 MHz, and
   with RD in four segments (attempt 3) it gives 15.53 MHz. The wiring on s1p and s1n is now 46
   and 42 fF less than before. The reverse margin rose to about 94 dB, because the bank no
   longer stands beside the ring and the imbalance of the LNA's gate nodes to vss fell from 18
   to 10 fF (103 fF on gp, 93 fF on gn). The table compares the chain before note 6.9 with the
   chain now
   (``signoff sim signoff/rssi.toml ac --corner tt,ss_hot_lorc,ss_hot_hirc,ss_cold_hirc,ff_cold_lorc -j 3``,
   extracted, after ``make extract``).

   ============  ==============  ==============  ===============  =================
   Corner        Gain (dB)       f_low (MHz)     f_high (MHz)     Reverse margin
                 before, now     before, now     before, now      (dB) before, now
   ============  ==============  ==============  ===============  =================
   tt            88.32, 88.48    1.530, 1.553    16.70, 17.09     80.6, 93.2
   ss_hot_lorc   83.69, 83.82    2.118, 2.145    18.58, 19.09     82.0, 94.5
   ss_hot_hirc   89.88, 90.03    1.131, 1.152    15.20, 15.53     80.5, 94.2
   ss_cold_hirc  91.27, 91.49    1.220, 1.240    15.56, 15.91     80.4, 92.7
   ff_cold_lorc  84.56, 84.77    2.111, 2.135    18.95, 19.44     83.2, 94.0
   ============  ==============  ==============  ===============  =================

6.12 Area of the drawn chain
   The chain is 889.0 x 460.4 um (0.409 mm2), against 0.475 mm2 before note 6.9 and the plan's
   0.05 mm2. The row of ten rectifiers (86.4 x 263.5 um each with their wells and spine ends)
   sets its width and takes 0.228 mm2, and the LNA (196 x 180 um) and the gain stages (69 x 179
   um) set the height of the stage row. The blocks' own outlines add up to 96% of the chain, so
   little is left between them. Each rectifier beside its tap in one row would make the chain
   about 1,740 um wide and 280 um tall (0.49 mm2), so the rectifiers keep their own row. The
   plan's figure is out of reach even for the devices alone. The table gives the areas that the
   devices themselves cover in the drawn chain (KLayout, merged layers).

   ==================================  ============
   Layer                               Area (mm2)
   ==================================  ============
   Diffusion of MOS devices, dummies   0.0367
   res_high_po bodies                  0.0071
   MIM (capm)                          0.0366
   Sum                                 0.0804
   ==================================  ============

   The MIM alone is 73% of 0.05 mm2, and the rectifiers hold 0.034 mm2 of the diffusion. Any
   further gain must come from the rectifier's outline, which is 0.023 mm2 a cell for 0.0034
   mm2 of diffusion.

6.13 Rectifier redrawn in columns
   The rectifier is now 79.9 x 152.2 um against 83.9 x 250.6 um, and the chain 867.0 x
   425.0 um (0.369 mm2) against 907.0 x 523.4 um (doc/attempts, rect-area-1 to rect-area-3).
   Every long unit is drawn with its gate across the row, so that a unit takes only its channel
   width along the row. The table gives the blocks from the bottom up.

   ======================  ===========================================================
   Block                   Contents from the left
   ======================  ===========================================================
   n bias (p ring)         pair row; then RARBPBRAR, tap, RARBPBRAR, clamp bias, tap
   p bias (vdd well)       clamp pair, FTFTFTFTF, tap, FTFTFTFTF, tap, clamp replica
   output mirror           two rows of XOODOODOOODOODOOXR
   cascode (own well)      four 6/1 um fingers
   ======================  ===========================================================

   Each bias letter is one column of two 1/16 um units in series, drain at the top, mid node in
   the middle and source at the bottom, with the letters of note 6.4. The columns keep the order
   of the rows they replace, so every group has its centroid at the middle of its array, and
   all columns on one gate share two poly bands. A mid node that other columns share rises on a
   met1 strap in the gap beside its column to one track above the array, so the mid nodes need
   no spines and the cell is 4 um narrower. The clamp bias folds its four units over two columns
   joined at the bottom. In the output mirror every 6/12 um unit is split into two 3/12 um
   halves, one in each row, and the four diode units (D) sit among the eleven outputs (O) with
   both centroids on the middle unit, between two dummies (X). The clamp's replica unit (R in
   these rows) lies beyond the right dummy.

   The first column drawing failed Magic's latch-up rules LU.2 and LU.3, because a column is
   33 um tall and its only tap was the strip at its foot. A tap column now stands in the middle
   and at the end of each array, which brings every diffusion within 15 um of a tap.

   The ports keep their x on the cell (vss 66.9 um, inn 67.9 um, inp 68.9 um, vdd 70.9 um and
   ib 73.9 um from the left edge of the rows) except isum, which moves from 82.9 to 78.9 um.
   The narrower cells pack at 85.9 um against the stages' 74.1 um, so the met4 links from the
   taps are about 11 um longer on average, and the upper band edge at ss_hot_hirc falls from
   15.197 to 15.123 MHz (ac testbench, extracted). With the smaller stages of notes 6.9 to 6.12 in the same
   tree the chain is 872.7 x 362.1 um (0.316 mm2), and the ac testbench on its extraction gives
   an upper band edge of 15.39 MHz at ss_hot_hirc and a reverse margin of 92.7 to 94.5 dB.

6.14 Ties, gate contacts and tail centroids
   Every substrate and well tap now carries met1 over li, with an mcon on each licon at 0.5 um
   pitch: the tap strips below the rows, all four sides of every ring and the tap columns
   among the rectifier's bias columns. Each strip also meets its block's vss or vdd spine
   through a via1 and a via2, besides joining the ring sides in met1. The chain holds 39,780
   tie contacts where it held 6,488 mcon on 46,254 licon before. The layout script refuses a
   tap with no room for a contact.

   The LNA's 17.5 um gate fingers are contacted below and above the diffusion, and both ends
   reach the same gp or gn track, which quarters the gate resistance that the models leave
   out. The upper tracks take the gate nets nearest the row, so the output wires cross them
   rather than run beside them. A dummy's gate keeps its one contact below, because a second
   contact would sit 0.42 um from its source contact on the vss track. The gate wiring adds
   15 fF to gp and 19 fF to gn, and 2.3 and 3.2 fF between each gate and the output it drives
   (Magic's extraction).

   The gain stage's tail rows read A B A B A, B A B A B, then the diode row, B A B A B and
   A B A B A, so the outer rows mirror the inner ones about the diode and the centroids of
   xm3 and xm4 coincide, where the checkerboard put them 1.28 um apart.

6.15 Rectifier at the stage pitch
   The rectifier became 67.7 x 141.4 um (70.2 x 141.8 um with its well and ring), against
   79.9 x 152.2 um, so that it fits the 73 um pitch of a gain-stage slice. The table gives
   the rows from the bottom up.

   ======================  ===========================================================
   Row                     Contents from the left
   ======================  ===========================================================
   pairs (p ring)          X A B B A A a b A B B B A X, long units at 2.28 um pitch
   n bias (p ring)         RARBPBRAR, tap, RARBPBRAR, clamp bias, tap; cascode well
   p bias (vdd well)       clamp pair, FTFTFTFTF, tap, FTFTFTFTF, tap; clamp replica
                           between dummies, replica mirror unit, tap
   output mirror           two rows of XOODOODOOODOODOOX
   ======================  ===========================================================

   One helper (unit_row) draws every long unit of the rectifier with its gate across the row:
   the pairs, the bias columns of two units in series and the output mirror. Neighbours on
   one gate share their poly bands, and each run is strapped on its left, to a contact above
   where the gate is the run's drain net and below otherwise.

   The pair units are 1.5 um wide islands in one row, drains below and tails above, with every
   gap 0.78 um wide so that each run can take its strap and the pitch stays even. Each
   pair's five large devices then have their centroid exactly on its small device, and the
   centroids of pairs A and B lie 2.28 um apart, against 3.50 um for the finger row, whose
   island breaks also put pair B's large devices 0.19 um off its small device.

   The cascode stands beside the n columns in a well of its own, tied to its source by a tap
   column, which removes the separate well block. The clamp's replica unit (xmdrep) is one 6/12
   um unit beside the clamp replica fingers (xmcrep, now two 18/1 um fingers), so the
   node between them stays in one row and needs no spine. A tap column beyond the unit keeps
   its far corner within 15 um of a tap (Magic's LU.3). The output rows keep their common
   centroid with 0.3 um between units on one gate and 1.5 um dummies, and the cell carries
   12 spines where it carried 13.

   The table compares the chain before note 6.14, after notes 6.14 and 6.15 in the packed
   floorplan of note 6.13, and with every rectifier moved over its tap in a trial floorplan
   (ac and noise testbenches, extracted, after ``make extract``). Packed from the left, the
   narrower rectifiers sit further from their taps, so the links of the later taps grow (t9p
   from 108 to 118 fF), and the upper band edge at ss_hot_hirc falls below the
   specification's 15 MHz. Note 6.16 places each rectifier above its tap.

   ==============================  ==========  ==========  ==========
   Figure                          Before      Now         Over taps
   ==============================  ==========  ==========  ==========
   Gain at tt (dB)                 88.42       88.26       88.45
   f_high at tt (MHz)              16.91       16.37       17.28
   f_high at ss_hot_hirc (MHz)     15.39       14.98       15.70
   Noise at ss_hot_lorc (nV/rtHz)  7.238       7.257       7.257
   ==============================  ==========  ==========  ==========

   The noise rises by 0.02 nV/rtHz with the gate wiring of note 6.14, because the models see
   its capacitance but not the gate resistance that it removes.

   The chain was 872.7 x 359.0 um (0.313 mm2) in the packed floorplan.

6.16 Rectifiers above their taps
   The stage row is drawn upside down, so that the tap MIMs of each stage face the rectifier
   row, and each rectifier is centred on its own tap's spines (doc/attempts, band-1 to
   band-3). Each tap reaches its rectifier on a met3 riser of 3 to 5 um and a met4 jog of
   2.5 um on one of two fixed levels, the p and n jogs equal and crossing once. The tap
   spines keep the order tp beside gp and tn beside gn, because those neighbours move in
   phase. Each gain stage's pair sits just above its R1, so the gate spines are about 100 um
   long against 158 um, and inside the rectifier vss runs between the two input tracks. The
   table gives the wiring load of the tap and gate nodes beyond their MIM, with the MIM's
   coupling to its own driver left out (``python3 scripts/node_caps.py
   build/extracted/rssi_chain_reduced.spice`` after ``make extract``, fF a side).

   ===========================  ====================  ====================
   Node                         Before (545830b)      2afca50
   ===========================  ====================  ====================
   t2 to t9, p / n              54.9-62.2 / 60.6-68.1 44.1-44.3 / 42.3
   t1 and t10, p / n            48.6-49.3 / 54.1-54.9 39.9-40.5 / 42.3-43.1
   tap p-n coupling             11.5-15.0             3.6-4.3
   g1 to g8 gates, p / n        43.0 / 46.0-46.2      37.0-37.1 / 39.0-39.3
   gate p-n coupling            7.1                   1.7
   LNA gates to vss, p / n      102.7 / 93.1          40.4 / 38.3
   ===========================  ====================  ====================

   The tap nodes then included the wiring of the rectifier's tail-balance MIMs (note 3.10),
   which sat beside the pairs so that each input spine grew by a few um. Placed above the
   rectifier row's straps they added 10 fF a side. The upper band edge at ss_hot_hirc went from
   15.39 to 16.42 MHz with the drawing alone. It fell to 15.54 MHz with the first 14 fF tail
   balance and was 16.18 MHz with the 2.8 fF balance (ac testbench, extracted, commit
   2afca50), short of the 17.5 MHz aim (doc/attempts/band-3.rst lists the load that remained).
   It is 20.9 MHz since the change of note 6.18.

6.17 Supply straps and drop
   vdd and vss run as met4 straps 10 um wide along both rows, and every gap between stages
   carries a met3 tie of each supply from the stage row's straps to the rectifier row's, with
   via3 arrays at both ends. Every block's supply spine meets its strap through a column of 24
   or 25 via3, and the LNA's loads and tail resistor have their own 2 um met3 feeders. The
   drop was taken from an operating point of the whole IP at tt with the chain extracted with
   its wire resistance (``make supply-drop``, signoff/supply_rc.toml, about six minutes to
   extract and four to solve with KLU; the default solver took over 15 minutes). The figure of
   a block is the worst drop of vdd or rise of vss at any device terminal of that block.

   ===============  =================  ===============
   Block            Before (545830b)   Now
   ===============  =================  ===============
   LNA              22.9 mV            4.3 mV
   G1 to G8         11.1 to 14.4 mV    0.75 to 0.97 mV
   RECT1 to RECT10  20.5 to 21.7 mV    0.91 to 1.07 mV
   worst vdd        24.1 mV            3.1 mV
   ===============  =================  ===============

   The LNA's figure lies inside its resistor heads. Each res_high_po head had one licon slot
   whatever its width, so the 350 uA of the 5.73 um tail resistor and the 175 uA of each 2.85
   um load crossed a single 0.19 x 2.0 um slot, and the extraction put 6.3 mV there, with the
   met1 over the head within 0.7 mV of the pins. The kit's end resistance (rcon, inversely
   proportional to the width) assumes contact across the whole width, so every head now
   carries a row of slots at 0.51 um pitch across its width, which brought the LNA from 6.3 to
   4.3 mV (doc/results/supply_drop.csv).

6.18 Stage poles in place
   The specification puts each stage's low-pass pole at 53 MHz or more. Taken in place on the
   extracted chain, as the ratio of each stage's output to its input voltage against the
   ratio's peak (ac testbench, rows stage_lp and stage_hp), the gain stages reached 46.4 MHz
   at tt and 39.7 MHz at ss_hot_hirc, where the chain schematic gives 80 MHz at tt. The ac
   testbench had read only the chain's edges, from its 10 MHz gain, and those still cleared
   15 MHz.

   At ss_hot_hirc RD is about 18.5 kohm, so the pole puts about 208 fF on each stage output.
   Edited copies of the extracted netlist split that load (doc/attempts/stage-pole-1.rst).
   The rectifier's input behind its tap took about 29% of it, the drawn wiring of the output,
   tap and gate nodes about 37%, and the next pair's gate about 17%. The rectifier's 1.5/3 um
   pair units put about 94 fF on each tap node (note 3.6).

   The rectifier's pair units are now 1.5/2 um, with 60 fF a side. The gain stage's loads are
   13.1 kohm with tails of 19.6 uA, which keeps the stage gain and the limited swing (0.50 V
   peak differential at tt in stage_tran, against 0.51 V). Its pair is 18/0.25 um in four
   fingers a side whose drains are shared in twos, which halves the junction load on each
   output. The table gives the ac testbench on the extracted chain before (commit d18eac0) and
   now (commit edba009).

   ============  ==================  ==================  ==================
   Corner        stage_lp (MHz)      band_high (MHz)     gain (dB)
   ============  ==================  ==================  ==================
   tt            46.4 / 67.0         18.0 / 23.7         89.0 / 89.1
   ss_hot_lorc   53.6 / 77.0         20.2 / 27.3         84.3 / 84.3
   ss_hot_hirc   39.7 / 57.5         16.2 / 20.9         90.6 / 90.9
   ss_cold_hirc  41.5 / 60.3         16.6 / 21.6         92.0 / 92.7
   ff_cold_lorc  55.5 / 79.9         20.6 / 27.9         85.3 / 85.6
   ============  ==================  ==================  ==================

   The supply current at tt rises from 729 to 772 uA. Pair units of 1.5/1.5 um gave 61.8 MHz at
   ss_hot_hirc but took the offset row to 1.006 dB, and the 1.5/2 um units hold it at 0.81 dB.
   The signed deviation at -60 dBm has a sigma of 0.37 dB over the 30 samples, against 0.30 dB
   before, so the row's margin is smaller than it was.
