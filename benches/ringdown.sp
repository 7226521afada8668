* =============================================================================
* ringdown.sp   limiter output after a -20 dBm burst ends
* =============================================================================
.include fixture.spice
.options num_threads=1

* ---- supply through its package ---------------------------------------------
vsup   vsup 0 {vdd}
rsup   vsup nsup 1
lsup   nsup vdd 1n

* ---- 2 us burst from 1 us, raised-cosine ramps of 0.5 us --------------------
.param peak = 31.62e-3
bemf   emf 0 v = peak*sin(2*pi*10e6*time)*(
+        time < 1u   ? 0 :
+        time < 1.5u ? 0.5*(1 - cos(pi*(time - 1u)/0.5u)) :
+        time < 2.5u ? 1 :
+        time < 3u   ? 0.5*(1 + cos(pi*(time - 2.5u)/0.5u)) : 0)

.control
option klu
save v(limp) v(limn)
tran 0.5n 13u 0 2n
write ringdown.raw v(limp) v(limn)
.endc
.end
