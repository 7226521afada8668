* =============================================================================
* sweep.sp   RSSI and limiter output against input level
* =============================================================================
.include fixture.spice
.options num_threads=1

vsup   vdd 0 {vdd}

* ---- staircase of levels, -75 to -15 dBm in 5 dB steps ----------------------
* Each level holds 4 us (the first 5 us) and is read over its last 1 us. The
* schedule is repeated in meas/benches.py and checked against this table.
vamp   amp 0 pwl(
+   0.0u 5.6234e-05    5.0u 5.6234e-05    5.1u 1.0000e-04
+   9.0u 1.0000e-04    9.1u 1.7783e-04   13.0u 1.7783e-04
+  13.1u 3.1623e-04   17.0u 3.1623e-04   17.1u 5.6234e-04
+  21.0u 5.6234e-04   21.1u 1.0000e-03   25.0u 1.0000e-03
+  25.1u 1.7783e-03   29.0u 1.7783e-03   29.1u 3.1623e-03
+  33.0u 3.1623e-03   33.1u 5.6234e-03   37.0u 5.6234e-03
+  37.1u 1.0000e-02   41.0u 1.0000e-02   41.1u 1.7783e-02
+  45.0u 1.7783e-02   45.1u 3.1623e-02   49.0u 3.1623e-02
+  49.1u 5.6234e-02   53.0u 5.6234e-02 )

* ---- tone with a raised-cosine start; vnoise only refers the .noise run -----
vnoise nsrc 0 dc 0 ac 1
bemf   emf  0 v = v(amp)*(time < 0.5u ? 0.5*(1 - cos(pi*time/0.5u)) : 1)*sin(2*pi*10e6*time)
+             + v(nsrc)

.control
* ---- chain noise, for the estimate of its lift on the readings -------------
noise v(limp,limn) vnoise dec 20 100k 1g
setplot noise1
write sweep_noise.raw frequency inoise_spectrum onoise_spectrum
destroy all
ac dec 20 100k 1g
write sweep_gain.raw v(limp) v(limn)
destroy all

* ---- the sweep, with silent devices -----------------------------------------
save v(rssi) v(limp) v(limn)
tran 0.5n 53u 0 1n
write sweep.raw v(rssi) v(limp) v(limn)
.endc
.end
