* =============================================================================
* dip.sp   RSSI recovery after a 300 mV supply dip
* =============================================================================
.include fixture.spice
.options num_threads=1

* ---- supply falls 300 mV for 1 us at 15 us, 100 ns edges --------------------
vsup   vdd 0 pwl(0 {vdd} 15u {vdd} 15.1u {vdd-0.3} 16.1u {vdd-0.3} 16.2u {vdd})

* ---- tone at -60 dBm, 316 uV peak EMF, with a 0.5 us raised-cosine start ----
bemf   emf 0 v = 316.23e-6*(time < 0.5u ? 0.5*(1 - cos(pi*time/0.5u)) : 1)*sin(2*pi*10e6*time)

.control
option klu
save v(rssi) v(vdd) v(xdut.vb)
+ @m.xdut.xbias.xnaid.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xnboost.msky130_fd_pr__nfet_01v8[id]
tran 1n 40u 0 2n
let aid = @m.xdut.xbias.xnaid.msky130_fd_pr__nfet_01v8[id]
let boost = @m.xdut.xbias.xnboost.msky130_fd_pr__nfet_01v8[id]
write dip.raw v(rssi) v(vdd) v(xdut.vb) aid boost
.endc
.end
