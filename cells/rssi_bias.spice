* =============================================================================
* rssi_bias.spice   mirror bias, buffered vb replica and start-up aid
* =============================================================================

.subckt rssi_bias vdd vss iref vb vbsense ib_lna ib_g1 ib_g2 ib_g3 ib_g4 ib_g5 ib_g6 ib_g7 ib_g8
+ ib_r1 ib_r2 ib_r3 ib_r4 ib_r5 ib_r6 ib_r7 ib_r8 ib_r9 ib_r10

* -----------------------------------------------------------------------------
* NMOS reference and mirror
* -----------------------------------------------------------------------------
* Every NMOS column is three 7/14 units in series, 2.5 uA at W/L of 1/6. The
* series stack keeps the overdrive high, which holds the reference-to-mirror
* scale near 0.1% sigma with only 1176 um2 a side.

* reference diode, 4 columns (10 uA)
xnref1     iref    iref    refmid1 vss     sky130_fd_pr__nfet_01v8      w=7 l=14 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=4 mult=4
xnref5     refmid1 iref    refmid2 vss     sky130_fd_pr__nfet_01v8      w=7 l=14 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=4 mult=4
xnref9     refmid2 iref    vss     vss     sky130_fd_pr__nfet_01v8      w=7 l=14 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=4 mult=4

* mirror into the PMOS diode, 4 columns (10 uA)
* The diode runs at four times an output current so that the gate line settles
* four times faster than a 2.5 uA diode would let it.
xnmir1     pgate   iref    mirmid1 vss     sky130_fd_pr__nfet_01v8      w=7 l=14 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=4 mult=4
xnmir5     mirmid1 iref    mirmid2 vss     sky130_fd_pr__nfet_01v8      w=7 l=14 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=4 mult=4
xnmir9     mirmid2 iref    vss     vss     sky130_fd_pr__nfet_01v8      w=7 l=14 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=4 mult=4

* -----------------------------------------------------------------------------
* PMOS diode
* -----------------------------------------------------------------------------
* Eight units in parallel, two high, give four times the W/L of an output at
* 10 uA. The 4200 um2 holds the diode's share of the common scale near 0.1%.
* The units are 16.4 wide, not 16, to make up for body effect in the lower row.

xpdia1     diodemid pgate   vdd     vdd     sky130_fd_pr__pfet_01v8_lvt  w=16.4 l=16 nf=1 ad=4.756 as=4.756 pd=33.38 ps=33.38 m=8 mult=8
xpdib1     pgate   pgate   diodemid vdd     sky130_fd_pr__pfet_01v8_lvt  w=16.4 l=16 nf=1 ad=4.756 as=4.756 pd=33.38 ps=33.38 m=8 mult=8

cwgate   pgate     vss    30f  $ wire, gate line along the outputs, about 300 um

* -----------------------------------------------------------------------------
* PMOS outputs
* -----------------------------------------------------------------------------
* One 16/16 unit per 2.5 uA output: W/L of 1 saturates at 0.35 V of Vsd at ss,
* -40 C, and 256 um2 keeps each output under 0.45% sigma.

xplna    ib_lna    pgate  vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpg1     ib_g1     pgate  vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpg2     ib_g2     pgate  vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpg3     ib_g3     pgate  vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpg4     ib_g4     pgate  vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpg5     ib_g5     pgate  vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpg6     ib_g6     pgate  vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpg7     ib_g7     pgate  vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpg8     ib_g8     pgate  vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* RECT1 takes 3.75 uA, so its unit is 1.5 times as wide
xpr1     ib_r1     pgate  vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=24 l=16 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpr2     ib_r2     pgate  vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpr3     ib_r3     pgate  vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpr4     ib_r4     pgate  vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpr5     ib_r5     pgate  vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpr6     ib_r6     pgate  vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpr7     ib_r7     pgate  vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpr8     ib_r8     pgate  vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpr9     ib_r9     pgate  vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpr10    ib_r10    pgate  vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=16 l=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* -----------------------------------------------------------------------------
* vb replica
* -----------------------------------------------------------------------------
* The diode and its 140 kOhm copy a gain-stage input pair at its own current
* density, so vb moves with the corner as the pairs do. The replica node sees
* no decoupling, and a buffer drives vb, because the replica alone would charge
* 10.8 pF with a time constant near 2 us.

xpvr     replica   pgate  vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=9 l=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ 2.5 uA, its 0.8% sigma moves vb 0.3%
xnvr     replica   replica replicasrc vss  sky130_fd_pr__nfet_01v8  w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrvr     replicasrc vss   vss       sky130_fd_pr__res_high_po  w=0.35 l=139.8  $ 140 kOhm at tt, head included

cwvr     replica   vss    10f  $ wire, replica node, about 100 um

* -----------------------------------------------------------------------------
* vb buffer
* -----------------------------------------------------------------------------
* Unity-gain OTA, 1.9 uA tail. Its 1/gm of about 60 kOhm sets vb's settling
* with the decoupling, and the cap alone sets Z(vb) at 10 MHz. The inverting
* input and the slew sense take vb from their own port, vbsense, which the level
* above ties to vb, so that a testbench can break the loop there.

xnbufp   loadgate  replica tail     vss  sky130_fd_pr__nfet_01v8      w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ weak inversion, about 3 mV offset sigma
xnbufn   vb        vbsense tail     vss  sky130_fd_pr__nfet_01v8      w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpload1  loadgate  loadgate vdd     vdd  sky130_fd_pr__pfet_01v8_lvt  w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 0.4 V of Vsd left at ss, -40 C
xpload2  vb        loadgate vdd     vdd  sky130_fd_pr__pfet_01v8_lvt  w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tail, one column unit four high (1.9 uA)
xntail1  tail      iref   tailmid1  vss  sky130_fd_pr__nfet_01v8  w=7 l=14 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xntail2  tailmid1  iref   tailmid2  vss  sky130_fd_pr__nfet_01v8  w=7 l=14 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xntail3  tailmid2  iref   tailmid3  vss  sky130_fd_pr__nfet_01v8  w=7 l=14 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xntail4  tailmid3  iref   vss       vss  sky130_fd_pr__nfet_01v8  w=7 l=14 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* slew boost
* Two small copies of the input pair compare their currents. The vb-side copy is
* twice as wide, so it wins unless the replica leads vb by more than about
* 25 mV. Only then does slewsense fall and turn on the tail boost, so the tail
* is back to 1.9 uA in normal operation (boost under 10 pA at every corner).
xnslewp  slewsense replica tail     vss  sky130_fd_pr__nfet_01v8      w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnslewn  slewmir   vbsense tail      vss  sky130_fd_pr__nfet_01v8      w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpslew1  slewmir   slewmir vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpslew2  slewsense slewmir vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpboost  boostgate slewsense vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnboostd boostgate boostgate vss    vss  sky130_fd_pr__nfet_01v8      w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnboostb boostgate iref   vss       vss  sky130_fd_pr__nfet_01v8      w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.6 uA bleed holds the boost off
xnboost  tail      boostgate vss    vss  sky130_fd_pr__nfet_01v8      w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tens of uA while slewing

* decoupling, 10.8 pF nominal so that 9.6 pF at the low cap corner stays under 2 kOhm at 10 MHz
xcvb1    vb        vss    sky130_fd_pr__cap_mim_m3_1  w=36.77 l=36.77
xcvb2    vb        vss    sky130_fd_pr__cap_mim_m3_1  w=36.77 l=36.77
xcvb3    vb        vss    sky130_fd_pr__cap_mim_m3_1  w=36.77 l=36.77
xcvb4    vb        vss    sky130_fd_pr__cap_mim_m3_1  w=36.77 l=36.77

cwvb     vb        vss    50f  $ wire, vb line along the chain, about 500 um

* -----------------------------------------------------------------------------
* Start-up aid
* -----------------------------------------------------------------------------
* A small output copy is compared with a threshold current from the reference.
* While the copy delivers less than about 90% of its final current, the
* shortfall is mirrored up 50 times and pulls the gate line down. Above the
* threshold the follower cuts off, the bleeder holds aidgate at ground and the
* aid draws only leakage (under 10 pA into the gate line at every corner).

xpsense  sense     pgate  vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=5.8 l=14 nf=1 ad=1.682 as=1.682 pd=12.18 ps=12.18  $ 1.06 uA final, 81 um2 for a fast drain
xnthr1   sense     iref   thrmid1   vss  sky130_fd_pr__nfet_01v8  w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 0.96 uA, ratio within 2% over corners
xnthr2   thrmid1   iref   thrmid2   vss  sky130_fd_pr__nfet_01v8  w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnthr3   thrmid2   iref   vss       vss  sky130_fd_pr__nfet_01v8  w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* shortfall pickup
* The follower holds sense near 0.3 V while there is a shortfall, so the
* threshold stack stays saturated and sense needs only a small swing to let go.
xnfollow shortfall iref   sense     vss  sky130_fd_pr__nfet_01v8      w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpshort1 shortfall shortfall vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpshort2 aidgate   shortfall vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ gain of 20

* pull-down on the gate line
xnaidd   aidgate   aidgate vss      vss  sky130_fd_pr__nfet_01v8  w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnaidb   aidgate   iref   vss       vss  sky130_fd_pr__nfet_01v8  w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.6 uA bleed, absorbs leakage of xpshort2
xnaid    pgate     aidgate vss      vss  sky130_fd_pr__nfet_01v8  w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ gain of 2.5, about 45 uA at most

.ends rssi_bias
