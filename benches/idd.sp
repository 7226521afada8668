* =============================================================================
* idd.sp   supply current at -40 dBm
* =============================================================================
.include fixture.spice
.options num_threads=1

vsup   vdd 0 {vdd}
bemf   emf 0 v = 3.1623e-3*(time < 0.5u ? 0.5*(1 - cos(pi*time/0.5u)) : 1)*sin(2*pi*10e6*time)

.control
option klu
save i(vsup) v(xdut.vb) v(xdut.xbias.replica)
tran 0.5n 3u 0 2n
write idd.raw i(vsup) v(xdut.vb) v(xdut.xbias.replica)
.endc
.end
