* =============================================================================
* chain.sp   small-signal gain of the drawn chain alone
* =============================================================================
.include ../cells/rssi_bias.spice
.include ../cells/rssi_load.spice
.options num_threads=1

vsup   vdd 0 {vdd}
vemf   emf 0 dc 0 ac 1

* ---- bench reference current, on its own supply -----------------------------
vbench vbench 0 {vdd}
iref   vbench iref 10u

* ---- 50 ohm differential source ---------------------------------------------
bsrcp  srcp 0 v =  0.5*v(emf)
bsrcn  srcn 0 v = -0.5*v(emf)
rsrcp  srcp inp 25
rsrcn  srcn inn 25

* ---- slicer inputs and RSSI load --------------------------------------------
xslp   0 limp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsln   0 limn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cslp   limp 0 20f
csln   limn 0 20f
xload  0 isum rssi rssi_load
cadc   rssi 0 1p

* ---- bias and the chain -----------------------------------------------------
xbias  vdd 0 iref vb vb ib_lna ib_g1 ib_g2 ib_g3 ib_g4 ib_g5 ib_g6 ib_g7 ib_g8
+      ib_r1 ib_r2 ib_r3 ib_r4 ib_r5 ib_r6 ib_r7 ib_r8 ib_r9 ib_r10 rssi_bias
xchain vdd 0 inp inn limp limn isum vb ib_lna ib_g1 ib_g2 ib_g3 ib_g4 ib_g5 ib_g6
+      ib_g7 ib_g8 ib_r1 ib_r2 ib_r3 ib_r4 ib_r5 ib_r6 ib_r7 ib_r8 ib_r9 ib_r10 rssi_chain

.control
ac dec 40 100k 1g
write chain.raw v(limp) v(limn)
.endc
.end
