* =============================================================================
* rssi_rect.spice   full-wave transconductance rectifier
* =============================================================================
.subckt rssi_rect vdd vss inp inn isum ib

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------
* Every NMOS column is two 1/16 units in series. The stack doubles the area
* and raises the overdrive, so the tails and the replica hold about 0.4% of
* IR where single units gave 0.8%. The tails reach IR 1.7 times over.

* reference diode, 8 columns
xmref1     ib      ib      refmid  vss     sky130_fd_pr__nfet_01v8      w=1   l=16   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=8  mult=8
xmref2     refmid  ib      vss     vss     sky130_fd_pr__nfet_01v8      w=1   l=16   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=8  mult=8

* pair tails, 4 columns each (I0 = ib/2)
xmtaila1   taila   ib      tamid   vss     sky130_fd_pr__nfet_01v8      w=1   l=16   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=4  mult=4
xmtaila2   tamid   ib      vss     vss     sky130_fd_pr__nfet_01v8      w=1   l=16   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=4  mult=4
xmtailb1   tailb   ib      tbmid   vss     sky130_fd_pr__nfet_01v8      w=1   l=16   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=4  mult=4
xmtailb2   tbmid   ib      vss     vss     sky130_fd_pr__nfet_01v8      w=1   l=16   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=4  mult=4

* threshold replica, 2 columns (ib/4)
xmrep1     rep     ib      repmid  vss     sky130_fd_pr__nfet_01v8      w=1   l=16   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=2  mult=2
xmrep2     repmid  ib      vss     vss     sky130_fd_pr__nfet_01v8      w=1   l=16   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=2  mult=2

* -----------------------------------------------------------------------------
* Unbalanced pairs
* -----------------------------------------------------------------------------
* The small devices of the two 1:5 pairs share node small, so their summed
* current is an even function of the input. The large devices drain to vdd.
* A pair offset moves the edge of its half-wave, which sets the law between
* its onset and saturation, while the gate area loads the stage output through
* the tap. The drawn tails carry about 10 fF between them and 10 fF each to vss,
* which balance the two half-waves at 10 MHz, so the tails need no MIM. The
* schematic lacks that wiring and reads about 3.7% more at 12 MHz than at 8 MHz
* behind a limiting stage.
xma        small   inp     taila   vss     sky130_fd_pr__nfet_01v8      w=1.5 l=2    nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58          $ 1.6% of IR at mid law, pin load near 60 fF
xmab1      vdd     inn     taila   vss     sky130_fd_pr__nfet_01v8      w=1.5 l=2    nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58  m=5  mult=5 $ W of the small unit, as narrower units lose current
xmb        small   inn     tailb   vss     sky130_fd_pr__nfet_01v8      w=1.5 l=2    nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58
xmbb1      vdd     inp     tailb   vss     sky130_fd_pr__nfet_01v8      w=1.5 l=2    nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58  m=5  mult=5

* -----------------------------------------------------------------------------
* Threshold
* -----------------------------------------------------------------------------
* 0.4 I0 is fed into node small, above the 0.33 I0 the pairs draw at zero input.
* The diode below stays off until the mean rectified current passes it, so the
* pedestal and its mismatch never reach isum. Columns of two units in series
* keep the single unit's Vsg, which the cascode gate shares, at four times
* the area.
xmpref1    rep     rep     prefmid vdd     sky130_fd_pr__pfet_01v8_lvt  w=1   l=16   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=10 mult=10 $ 10:8 sets 0.4 I0
xmpref2    prefmid rep     vdd     vdd     sky130_fd_pr__pfet_01v8_lvt  w=1   l=16   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=10 mult=10
xmpthr1    small   rep     pthrmid vdd     sky130_fd_pr__pfet_01v8_lvt  w=1   l=16   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=8  mult=8
xmpthr2    pthrmid rep     vdd     vdd     sky130_fd_pr__pfet_01v8_lvt  w=1   l=16   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=8  mult=8

* -----------------------------------------------------------------------------
* Output mirror
* -----------------------------------------------------------------------------
* Moderate inversion is a compromise. A longer unit would match better but
* raises Vsg, which the pairs and the output compliance cannot spare at ss and
* -40 C, and a larger one slows node small, whose gate load sets the settling.
xmpdio1    small   small   vdd     vdd     sky130_fd_pr__pfet_01v8_lvt  w=6   l=12   nf=1 ad=1.74  as=1.74  pd=12.58 ps=12.58 m=4  mult=4  $ 6/12 units, near 0.8% sigma in the ratio
xmpout1    outcas  small   vdd     vdd     sky130_fd_pr__pfet_01v8_lvt  w=6   l=12   nf=1 ad=1.74  as=1.74  pd=12.58 ps=12.58 m=11 mult=11 $ 11:4 sets IR to 2 uA

* The cascode has its own n-well tied to its source, because body effect would
* take most of the 0.3 V left below vdd. Its gate shares the replica diode.
xmpcas     isum    rep     outcas  outcas  sky130_fd_pr__pfet_01v8_lvt  w=24  l=1    nf=1 ad=6.96  as=6.96  pd=48.58 ps=48.58         $ wide for a low Vsg

* -----------------------------------------------------------------------------
* Clamp of node small
* -----------------------------------------------------------------------------
* Below the threshold the diode is off, and node small used to rise to within
* 0.15 V of vdd, so each turn-on slewed the mirror's gate area over 0.5 V.
* The clamp holds node small where the diode carries about 1 nA. With a
* replica mirror unit it closes a translinear loop, so the clamp current times
* the diode current is set by the bias current alone.
xmcb1      clb     ib      cbm1    vss     sky130_fd_pr__nfet_01v8      w=1   l=16   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmcb2      cbm1    ib      cbm2    vss     sky130_fd_pr__nfet_01v8      w=1   l=16   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmcb3      cbm2    ib      cbm3    vss     sky130_fd_pr__nfet_01v8      w=1   l=16   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmcb4      cbm3    ib      vss     vss     sky130_fd_pr__nfet_01v8      w=1   l=16   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ four in series, ib/16
xmdrep     direp   direp   vdd     vdd     sky130_fd_pr__pfet_01v8_lvt  w=6   l=12   nf=1 ad=1.74  as=1.74  pd=12.58 ps=12.58 $ one mirror unit
xmcrep     clb     clb     direp   vdd     sky130_fd_pr__pfet_01v8_lvt  w=9   l=1    nf=1 ad=2.61  as=2.61  pd=18.58 ps=18.58 m=4  mult=4  $ wide, so its Vsg stays low
xmclamp1   clmid   clb     small   vdd     sky130_fd_pr__pfet_01v8_lvt  w=1   l=16   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ a threshold-column unit
xmclamp2   vss     clb     clmid   vdd     sky130_fd_pr__pfet_01v8_lvt  w=1   l=16   nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 1/1150 of the replica

.ends rssi_rect
