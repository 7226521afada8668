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
* it sits at vb like a gate node and never sees a stage's output offset.
xct1p inp t1p sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
xct1n inn t1n sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
xrt1p t1p vb vss sky130_fd_pr__res_high_po w=0.35 l=175
xrt1n t1n vb vss sky130_fd_pr__res_high_po w=0.35 l=175
xct2p s1p t2p sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
xct2n s1n t2n sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
xrt2p t2p vb vss sky130_fd_pr__res_high_po w=0.35 l=175
xrt2n t2n vb vss sky130_fd_pr__res_high_po w=0.35 l=175
xct3p s2p t3p sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
xct3n s2n t3n sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
xrt3p t3p vb vss sky130_fd_pr__res_high_po w=0.35 l=175
xrt3n t3n vb vss sky130_fd_pr__res_high_po w=0.35 l=175
xct4p s3p t4p sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
xct4n s3n t4n sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
xrt4p t4p vb vss sky130_fd_pr__res_high_po w=0.35 l=175
xrt4n t4n vb vss sky130_fd_pr__res_high_po w=0.35 l=175
xct5p s4p t5p sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
xct5n s4n t5n sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
xrt5p t5p vb vss sky130_fd_pr__res_high_po w=0.35 l=175
xrt5n t5n vb vss sky130_fd_pr__res_high_po w=0.35 l=175
xct6p s5p t6p sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
xct6n s5n t6n sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
xrt6p t6p vb vss sky130_fd_pr__res_high_po w=0.35 l=175
xrt6n t6n vb vss sky130_fd_pr__res_high_po w=0.35 l=175
xct7p s6p t7p sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
xct7n s6n t7n sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
xrt7p t7p vb vss sky130_fd_pr__res_high_po w=0.35 l=175
xrt7n t7n vb vss sky130_fd_pr__res_high_po w=0.35 l=175
xct8p s7p t8p sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
xct8n s7n t8n sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
xrt8p t8p vb vss sky130_fd_pr__res_high_po w=0.35 l=175
xrt8n t8n vb vss sky130_fd_pr__res_high_po w=0.35 l=175
xct9p s8p t9p sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
xct9n s8n t9n sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
xrt9p t9p vb vss sky130_fd_pr__res_high_po w=0.35 l=175
xrt9n t9n vb vss sky130_fd_pr__res_high_po w=0.35 l=175
xct10p limp t10p sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
xct10n limn t10n sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
xrt10p t10p vb vss sky130_fd_pr__res_high_po w=0.35 l=175
xrt10n t10n vb vss sky130_fd_pr__res_high_po w=0.35 l=175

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
