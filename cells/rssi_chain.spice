* =============================================================================
* rssi_chain.spice   LNA, eight gain stages, ten rectifiers and taps
* =============================================================================
.include rssi_lna.spice
.include rssi_gain.spice
.include rssi_rect.spice

.subckt rssi_chain vdd vss inp inn limp limn isum vb ib_lna
+ ib_g1 ib_g2 ib_g3 ib_g4 ib_g5 ib_g6 ib_g7 ib_g8
+ ib_r1 ib_r2 ib_r3 ib_r4 ib_r5 ib_r6 ib_r7 ib_r8 ib_r9 ib_r10

* ---- signal path ------------------------------------------------------------
xlna  vdd vss inp  inn  s1p  s1n  vb ib_lna rssi_lna
xg1   vdd vss s1p s1n s2p s2n vb ib_g1 rssi_gain
xg2   vdd vss s2p s2n s3p s3n vb ib_g2 rssi_gain
xg3   vdd vss s3p s3n s4p s4n vb ib_g3 rssi_gain
xg4   vdd vss s4p s4n s5p s5n vb ib_g4 rssi_gain
xg5   vdd vss s5p s5n s6p s6n vb ib_g5 rssi_gain
xg6   vdd vss s6p s6n s7p s7n vb ib_g6 rssi_gain
xg7   vdd vss s7p s7n s8p s8n vb ib_g7 rssi_gain
xg8   vdd vss s8p s8n limp limn vb ib_g8 rssi_gain

* ---- rectifier taps ---------------------------------------------------------
* Each rectifier senses its node through its own tap, equal to a stage input, so
* it sits at vb like a gate node and never sees a stage's output offset. The taps
* of the chain input and of the limiter output are 24.5 um squares, the others
* 33.15 x 18.1 um as in rssi_gain, and every tap resistor is two 87.01 um halves.
xct1p inp t1p sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
xct1n inn t1n sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
xrt1p1 t1p t1pm vss sky130_fd_pr__res_high_po w=0.35 l=87.01
xrt1p2 t1pm vb vss sky130_fd_pr__res_high_po w=0.35 l=87.01
xrt1n1 t1n t1nm vss sky130_fd_pr__res_high_po w=0.35 l=87.01
xrt1n2 t1nm vb vss sky130_fd_pr__res_high_po w=0.35 l=87.01
xct2p s1p t2p sky130_fd_pr__cap_mim_m3_1 w=33.15 l=18.1
xct2n s1n t2n sky130_fd_pr__cap_mim_m3_1 w=33.15 l=18.1
xrt2p1 t2p t2pm vss sky130_fd_pr__res_high_po w=0.35 l=87.01
xrt2p2 t2pm vb vss sky130_fd_pr__res_high_po w=0.35 l=87.01
xrt2n1 t2n t2nm vss sky130_fd_pr__res_high_po w=0.35 l=87.01
xrt2n2 t2nm vb vss sky130_fd_pr__res_high_po w=0.35 l=87.01
xct3p s2p t3p sky130_fd_pr__cap_mim_m3_1 w=33.15 l=18.1
xct3n s2n t3n sky130_fd_pr__cap_mim_m3_1 w=33.15 l=18.1
xrt3p1 t3p t3pm vss sky130_fd_pr__res_high_po w=0.35 l=87.01
xrt3p2 t3pm vb vss sky130_fd_pr__res_high_po w=0.35 l=87.01
xrt3n1 t3n t3nm vss sky130_fd_pr__res_high_po w=0.35 l=87.01
xrt3n2 t3nm vb vss sky130_fd_pr__res_high_po w=0.35 l=87.01
xct4p s3p t4p sky130_fd_pr__cap_mim_m3_1 w=33.15 l=18.1
xct4n s3n t4n sky130_fd_pr__cap_mim_m3_1 w=33.15 l=18.1
xrt4p1 t4p t4pm vss sky130_fd_pr__res_high_po w=0.35 l=87.01
xrt4p2 t4pm vb vss sky130_fd_pr__res_high_po w=0.35 l=87.01
xrt4n1 t4n t4nm vss sky130_fd_pr__res_high_po w=0.35 l=87.01
xrt4n2 t4nm vb vss sky130_fd_pr__res_high_po w=0.35 l=87.01
xct5p s4p t5p sky130_fd_pr__cap_mim_m3_1 w=33.15 l=18.1
xct5n s4n t5n sky130_fd_pr__cap_mim_m3_1 w=33.15 l=18.1
xrt5p1 t5p t5pm vss sky130_fd_pr__res_high_po w=0.35 l=87.01
xrt5p2 t5pm vb vss sky130_fd_pr__res_high_po w=0.35 l=87.01
xrt5n1 t5n t5nm vss sky130_fd_pr__res_high_po w=0.35 l=87.01
xrt5n2 t5nm vb vss sky130_fd_pr__res_high_po w=0.35 l=87.01
xct6p s5p t6p sky130_fd_pr__cap_mim_m3_1 w=33.15 l=18.1
xct6n s5n t6n sky130_fd_pr__cap_mim_m3_1 w=33.15 l=18.1
xrt6p1 t6p t6pm vss sky130_fd_pr__res_high_po w=0.35 l=87.01
xrt6p2 t6pm vb vss sky130_fd_pr__res_high_po w=0.35 l=87.01
xrt6n1 t6n t6nm vss sky130_fd_pr__res_high_po w=0.35 l=87.01
xrt6n2 t6nm vb vss sky130_fd_pr__res_high_po w=0.35 l=87.01
xct7p s6p t7p sky130_fd_pr__cap_mim_m3_1 w=33.15 l=18.1
xct7n s6n t7n sky130_fd_pr__cap_mim_m3_1 w=33.15 l=18.1
xrt7p1 t7p t7pm vss sky130_fd_pr__res_high_po w=0.35 l=87.01
xrt7p2 t7pm vb vss sky130_fd_pr__res_high_po w=0.35 l=87.01
xrt7n1 t7n t7nm vss sky130_fd_pr__res_high_po w=0.35 l=87.01
xrt7n2 t7nm vb vss sky130_fd_pr__res_high_po w=0.35 l=87.01
xct8p s7p t8p sky130_fd_pr__cap_mim_m3_1 w=33.15 l=18.1
xct8n s7n t8n sky130_fd_pr__cap_mim_m3_1 w=33.15 l=18.1
xrt8p1 t8p t8pm vss sky130_fd_pr__res_high_po w=0.35 l=87.01
xrt8p2 t8pm vb vss sky130_fd_pr__res_high_po w=0.35 l=87.01
xrt8n1 t8n t8nm vss sky130_fd_pr__res_high_po w=0.35 l=87.01
xrt8n2 t8nm vb vss sky130_fd_pr__res_high_po w=0.35 l=87.01
xct9p s8p t9p sky130_fd_pr__cap_mim_m3_1 w=33.15 l=18.1
xct9n s8n t9n sky130_fd_pr__cap_mim_m3_1 w=33.15 l=18.1
xrt9p1 t9p t9pm vss sky130_fd_pr__res_high_po w=0.35 l=87.01
xrt9p2 t9pm vb vss sky130_fd_pr__res_high_po w=0.35 l=87.01
xrt9n1 t9n t9nm vss sky130_fd_pr__res_high_po w=0.35 l=87.01
xrt9n2 t9nm vb vss sky130_fd_pr__res_high_po w=0.35 l=87.01
xct10p limp t10p sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
xct10n limn t10n sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
xrt10p1 t10p t10pm vss sky130_fd_pr__res_high_po w=0.35 l=87.01
xrt10p2 t10pm vb vss sky130_fd_pr__res_high_po w=0.35 l=87.01
xrt10n1 t10n t10nm vss sky130_fd_pr__res_high_po w=0.35 l=87.01
xrt10n2 t10nm vb vss sky130_fd_pr__res_high_po w=0.35 l=87.01

* ---- rectifiers -------------------------------------------------------------
xr1   vdd vss t1p t1n isum ib_r1 rssi_rect
xr2   vdd vss t2p t2n isum ib_r2 rssi_rect
xr3   vdd vss t3p t3n isum ib_r3 rssi_rect
xr4   vdd vss t4p t4n isum ib_r4 rssi_rect
xr5   vdd vss t5p t5n isum ib_r5 rssi_rect
xr6   vdd vss t6p t6n isum ib_r6 rssi_rect
xr7   vdd vss t7p t7n isum ib_r7 rssi_rect
xr8   vdd vss t8p t8n isum ib_r8 rssi_rect
xr9   vdd vss t9p t9n isum ib_r9 rssi_rect
xr10  vdd vss t10p t10n isum ib_r10 rssi_rect

.ends rssi_chain
