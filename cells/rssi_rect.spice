* =============================================================================
* rssi_rect.spice   full-wave transconductance rectifier
* =============================================================================
.subckt rssi_rect vdd vss inp inn isum ib

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------
* reference diode
xmref1     ib      ib      vss     vss     sky130_fd_pr__nfet_01v8      w=1   l=16   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58 m=4 mult=4 $ strong inversion for matching, 0.625 uA a unit

* pair tails
xmtaila1   taila   ib      vss     vss     sky130_fd_pr__nfet_01v8      w=1   l=16   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58 m=2 mult=2 $ two units, I0 = ib/2
xmtailb1   tailb   ib      vss     vss     sky130_fd_pr__nfet_01v8      w=1   l=16   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58 m=2 mult=2

* threshold replica
xmrep      rep    ib     vss    vss    sky130_fd_pr__nfet_01v8     w=1   l=16   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58 $ one unit, ib/4

* -----------------------------------------------------------------------------
* Unbalanced pairs
* -----------------------------------------------------------------------------
* The small devices of the two 1:5 pairs share node small, so their summed
* current is an even function of the input. The large devices drain to vdd.
xma        small  inp    taila  vss    sky130_fd_pr__nfet_01v8     w=1   l=0.5  nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58 $ small gates hold the pin load near 11 fF
xmab1      vdd     inn     taila   vss     sky130_fd_pr__nfet_01v8      w=1   l=0.5  nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58 m=5 mult=5 $ five units for the 1:5 ratio
xmb        small  inn    tailb  vss    sky130_fd_pr__nfet_01v8     w=1   l=0.5  nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmbb1      vdd     inp     tailb   vss     sky130_fd_pr__nfet_01v8      w=1   l=0.5  nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58 m=5 mult=5

* -----------------------------------------------------------------------------
* Threshold
* -----------------------------------------------------------------------------
* 0.4 I0 is fed into node small, above the 0.33 I0 the pairs draw at zero input.
* The diode below stays off until the mean rectified current passes it, so the
* pedestal and its mismatch never reach isum.
xmpref1    rep     rep     vdd     vdd     sky130_fd_pr__pfet_01v8_lvt  w=1   l=16   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58 m=5 mult=5 $ strong inversion holds the 4:5 ratio
xmpthr1    small   rep     vdd     vdd     sky130_fd_pr__pfet_01v8_lvt  w=1   l=16   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58 m=4 mult=4

* -----------------------------------------------------------------------------
* Output mirror
* -----------------------------------------------------------------------------
* Moderate inversion is a compromise. Weak inversion would leave the pairs more
* drain headroom at ss and -40 C but about triples the lvt mismatch.
xmpdio1    small   small   vdd     vdd     sky130_fd_pr__pfet_01v8_lvt  w=4   l=8    nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58 m=4 mult=4 $ 4/8 units, near 1.2% sigma in the ratio
xmpout1    outcas  small   vdd     vdd     sky130_fd_pr__pfet_01v8_lvt  w=4   l=8    nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58 m=11 mult=11 $ 11:4 sets IR to 2 uA

* The cascode has its own n-well tied to its source, because body effect would
* take most of the 0.3 V left below vdd. Its gate shares the replica diode.
xmpcas     isum   rep    outcas outcas sky130_fd_pr__pfet_01v8_lvt w=24  l=1    nf=1 ad=6.96  as=6.96  pd=48.58 ps=48.58 $ wide for a low Vsg

.ends rssi_rect
