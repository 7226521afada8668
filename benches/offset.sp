* =============================================================================
* offset.sp   RSSI deviation under mismatch and input DC offset
* =============================================================================
.include fixture.spice
.options num_threads=1

vsup   vdd 0 {vdd}
vamp   amp  0 dc 1e-3
vdcin  dcin 0 dc 0
bemf   emf  0 v = v(dcin)
+             + v(amp)*(time < 0.5u ? 0.5*(1 - cos(pi*time/0.5u)) : 1)*sin(2*pi*10e6*time)

.control
option klu
save v(rssi)

* ---- this sample's mismatch: -60 dBm at three input offsets, and -20 dBm ----
alter vamp dc = 316.2e-6
alter vdcin dc = -0.05
tran 0.5n 6u 0 4n
write offset_mm_m60_dcm50.raw v(rssi)
destroy all
alter vdcin dc = 0
tran 0.5n 6u 0 4n
write offset_mm_m60_dc0.raw v(rssi)
destroy all
alter vdcin dc = 0.05
tran 0.5n 6u 0 4n
write offset_mm_m60_dcp50.raw v(rssi)
destroy all
alter vdcin dc = 0
alter vamp dc = 31.62e-3
tran 0.5n 6u 0 4n
write offset_mm_m20_dc0.raw v(rssi)
destroy all

* ---- nominal of the same run, mismatch switched off -------------------------
alterparam MC_MM_SWITCH = 0
reset
option klu
alter vamp dc = 316.2e-6
alter vdcin dc = 0
tran 0.5n 6u 0 4n
write offset_nom_m60.raw v(rssi)
destroy all
alter vamp dc = 31.62e-3
tran 0.5n 6u 0 4n
write offset_nom_m20.raw v(rssi)
.endc
.end
