* =============================================================================
* startup.sp   RSSI settling after the supply ramps up
* =============================================================================
.include fixture.spice
.options num_threads=1

* ---- 1 us supply ramp, tone at -40 dBm throughout ---------------------------
vsup   vdd 0 pwl(0 0 1u {vdd})
bemf   emf 0 v = 1e-3*sin(2*pi*10e6*time)

.control
option klu
save v(rssi) v(vdd)
tran 1n 30u 0 2n
write startup.raw v(rssi) v(vdd)
.endc
.end
