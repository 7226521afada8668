* =============================================================================
* rssi_top.spice   bias, chain and RSSI load
* =============================================================================
.subckt rssi_top vdd vss inp inn limp limn rssi iref

xbias  vdd vss iref vb vb ib_lna ib_g1 ib_g2 ib_g3 ib_g4 ib_g5 ib_g6 ib_g7 ib_g8
+      ib_r1 ib_r2 ib_r3 ib_r4 ib_r5 ib_r6 ib_r7 ib_r8 ib_r9 ib_r10 rssi_bias

xchain vdd vss inp inn limp limn isum vb ib_lna ib_g1 ib_g2 ib_g3 ib_g4 ib_g5 ib_g6
+      ib_g7 ib_g8 ib_r1 ib_r2 ib_r3 ib_r4 ib_r5 ib_r6 ib_r7 ib_r8 ib_r9 ib_r10 rssi_chain

xload  vss isum rssi rssi_load

* ---- estimated wire loads ---------------------------------------------------
* bias lines run from the bias block along the chain, about 250 um on average
cwlna  ib_lna vss 25f $ wire
cwg1   ib_g1  vss 25f $ wire
cwg2   ib_g2  vss 25f $ wire
cwg3   ib_g3  vss 25f $ wire
cwg4   ib_g4  vss 25f $ wire
cwg5   ib_g5  vss 25f $ wire
cwg6   ib_g6  vss 25f $ wire
cwg7   ib_g7  vss 25f $ wire
cwg8   ib_g8  vss 25f $ wire
cwr1   ib_r1  vss 25f $ wire
cwr2   ib_r2  vss 25f $ wire
cwr3   ib_r3  vss 25f $ wire
cwr4   ib_r4  vss 25f $ wire
cwr5   ib_r5  vss 25f $ wire
cwr6   ib_r6  vss 25f $ wire
cwr7   ib_r7  vss 25f $ wire
cwr8   ib_r8  vss 25f $ wire
cwr9   ib_r9  vss 25f $ wire
cwr10  ib_r10 vss 25f $ wire
cwvb   vb     vss 20f $ wire, bias block to chain
cwisum isum   vss 20f $ wire, chain to load

.ends rssi_top
