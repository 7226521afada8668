* =============================================================================
* loop.sp   vb buffer loop gain at its sense input
* =============================================================================
.options num_threads=1

* ---- bench reference current, supply and source at rest ---------------------
vsup   vdd 0 {vdd}
vbench vbench 0 {vdd}
iref   vbench iref 10u
rsrcp  inp 0 25
rsrcn  inn 0 25

* ---- IP, as rssi_top connects it but for the sense port ---------------------
xbias  vdd 0 iref vb vbsense ib_lna ib_g1 ib_g2 ib_g3 ib_g4 ib_g5 ib_g6 ib_g7 ib_g8
+      ib_r1 ib_r2 ib_r3 ib_r4 ib_r5 ib_r6 ib_r7 ib_r8 ib_r9 ib_r10 rssi_bias
xchain vdd 0 inp inn limp limn isum vb ib_lna ib_g1 ib_g2 ib_g3 ib_g4 ib_g5 ib_g6
+      ib_g7 ib_g8 ib_r1 ib_r2 ib_r3 ib_r4 ib_r5 ib_r6 ib_r7 ib_r8 ib_r9 ib_r10 rssi_chain
xload  0 isum rssi rssi_load

* wire loads of rssi_top
cwlna  ib_lna 0 25f
cwg1   ib_g1  0 25f
cwg2   ib_g2  0 25f
cwg3   ib_g3  0 25f
cwg4   ib_g4  0 25f
cwg5   ib_g5  0 25f
cwg6   ib_g6  0 25f
cwg7   ib_g7  0 25f
cwg8   ib_g8  0 25f
cwr1   ib_r1  0 25f
cwr2   ib_r2  0 25f
cwr3   ib_r3  0 25f
cwr4   ib_r4  0 25f
cwr5   ib_r5  0 25f
cwr6   ib_r6  0 25f
cwr7   ib_r7  0 25f
cwr8   ib_r8  0 25f
cwr9   ib_r9  0 25f
cwr10  ib_r10 0 25f
cwvb   vb     0 20f
cwisum isum   0 20f

* ---- slicer inputs and ADC input --------------------------------------------
xslp   0 limp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsln   0 limn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cslp   limp 0 20f
csln   limn 0 20f
cadc   rssi 0 1p

* ---- loop break at the sense input ------------------------------------------
* The inductor closes the loop at DC, so the operating point is the tied one,
* and opens it above a microhertz; the capacitor then drives vbsense alone.
* The sense gates (about 0.1 pF) leave vb's load, against 10.8 pF of decoupling.
lbreak vb vbsense 1t
cinj   inj vbsense 1
vinj   inj 0 dc 0 ac 1

.control
ac dec 40 1 1g
write loop_vb.raw v(vb) v(vbsense)
.endc
.end
