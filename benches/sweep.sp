* =============================================================================
* sweep.sp   RSSI and limiter output against input level
* =============================================================================
.include fixture.spice
.options num_threads=1

vsup   vdd 0 {vdd}

* ---- staircase of levels, -75 to -15 dBm in 5 dB steps ----------------------
* Each level holds 6 us (the first 7 us) and is read over its last 1 us. The
* schedule is repeated in meas/benches.py and checked against this table.
vamp   amp 0 pwl(
+    0.0u 5.6234e-05     7.0u 5.6234e-05     7.1u 1.0000e-04
+   13.0u 1.0000e-04    13.1u 1.7783e-04    19.0u 1.7783e-04
+   19.1u 3.1623e-04    25.0u 3.1623e-04    25.1u 5.6234e-04
+   31.0u 5.6234e-04    31.1u 1.0000e-03    37.0u 1.0000e-03
+   37.1u 1.7783e-03    43.0u 1.7783e-03    43.1u 3.1623e-03
+   49.0u 3.1623e-03    49.1u 5.6234e-03    55.0u 5.6234e-03
+   55.1u 1.0000e-02    61.0u 1.0000e-02    61.1u 1.7783e-02
+   67.0u 1.7783e-02    67.1u 3.1623e-02    73.0u 3.1623e-02
+   73.1u 5.6234e-02    79.0u 5.6234e-02 )

* ---- staircase near the floor, run again with input noise ----------------------
* -75 dBm holds 68 us, -70 dBm 28 us and -65 dBm 16 us, each read over all but
* its first 8, 4 and 4 us. The windows hold one draw's sigma near 0.1 dB.
vampn  ampn 0 pwl(
+   0.0u 5.6234e-05   68.0u 5.6234e-05   68.1u 1.0000e-04
+  96.0u 1.0000e-04   96.1u 1.7783e-04  112.0u 1.7783e-04 )
vsel   sel  0 dc 0

* ---- seeded input noise, off until the noisy run ----------------------------
* The source gets its trrandom function by alter, because its breakpoints
* would slow the silent run about twofold.
vunit  nunit  0 dc 0

* ---- tone with a raised-cosine start; vnoise only refers the .noise run -----
vnoise nsrc 0 dc 0 ac 1
bemf   emf  0 v = (v(sel) > 0.5 ? v(ampn) : v(amp))
+             * (time < 0.5u ? 0.5*(1 - cos(pi*time/0.5u)) : 1)*sin(2*pi*10e6*time)
+             + v(nsrc) + v(nunit)

.control
* ---- chain noise, which sizes the seeded source ----------------------------
noise v(limp,limn) vnoise dec 20 100k 1g
setplot noise1
write sweep_noise.raw frequency inoise_spectrum onoise_spectrum

* point 40 of the grid is 10 MHz; a 2 ns step of sigma s has a density of s*sqrt(4n)
let noise_sigma = inoise_spectrum[40]/sqrt(4e-9)
set noise_sigma = "$&noise_sigma"
destroy all

* ---- the sweep, with silent devices -----------------------------------------
* a 2 ns step limit reads within 0.01 mV of a 1 ns one
save v(rssi) v(limp) v(limn) v(nunit)
tran 0.5n 79u 0 2n
write sweep.raw v(rssi) v(limp) v(limn)
destroy all

* ---- -75 to -65 dBm again, with input noise ----------------------------------
alter vsel dc = 1
alter @vunit[trrandom] = [ 2 2n 0 $noise_sigma 0 ]
tran 0.5n 112u 0 2n
write sweep_noisy.raw v(rssi) v(nunit)
.endc
.end
