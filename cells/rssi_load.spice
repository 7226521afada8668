* =============================================================================
* rssi_load.spice   passive RSSI load, Rout with a two-section RC
* =============================================================================
.subckt rssi_load vss isum rssi

* -----------------------------------------------------------------------------
* Rout and Cout
* -----------------------------------------------------------------------------
* 50 kOhm gives 10 mV/dB from 2 uA per 10 dB stage. The 304 um2 body holds its
* mismatch near 0.12% sigma, below the 0.15% allowed for a shared scale.
xrout      isum   vss    vss  sky130_fd_pr__res_high_po  w=1.41 l=215.94

* six 30 x 30 plates, 10.8 pF, 295 kHz with Rout
xcout1     isum   vss         sky130_fd_pr__cap_mim_m3_1 w=30   l=30
xcout2     isum   vss         sky130_fd_pr__cap_mim_m3_1 w=30   l=30
xcout3     isum   vss         sky130_fd_pr__cap_mim_m3_1 w=30   l=30
xcout4     isum   vss         sky130_fd_pr__cap_mim_m3_1 w=30   l=30
xcout5     isum   vss         sky130_fd_pr__cap_mim_m3_1 w=30   l=30
xcout6     isum   vss         sky130_fd_pr__cap_mim_m3_1 w=30   l=30

* -----------------------------------------------------------------------------
* Second section
* -----------------------------------------------------------------------------
* 57 kOhm into one plate and the 1 pF ADC input, near 1 MHz. No DC flows here,
* so the resistor adds no error to the reading. The high resistance keeps this
* section from loading Cout, which would pull the low pole down and slow the
* settling at ss_hot_hirc.
xrfilt     isum   rssi   vss  sky130_fd_pr__res_high_po  w=1.41 l=245.85
xcfilt     rssi   vss         sky130_fd_pr__cap_mim_m3_1 w=30   l=30

.ends rssi_load
