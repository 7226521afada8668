* =============================================================================
* sweep.sp   RSSI and limiter output against input level
* =============================================================================
.include fixture.spice
.options num_threads=1

vsup   vdd 0 {vdd}

* ---- staircase of levels, -75 to -15 dBm in 5 dB steps ----------------------
* Each level holds 8 us (the first 9 us) and is read over its last 1 us. The
* schedule is repeated in meas/benches.py and checked against this table.
vamp   amp 0 pwl(
+     0.0u 5.6234e-05     9.0u 5.6234e-05     9.1u 1.0000e-04
+    17.0u 1.0000e-04    17.1u 1.7783e-04    25.0u 1.7783e-04
+    25.1u 3.1623e-04    33.0u 3.1623e-04    33.1u 5.6234e-04
+    41.0u 5.6234e-04    41.1u 1.0000e-03    49.0u 1.0000e-03
+    49.1u 1.7783e-03    57.0u 1.7783e-03    57.1u 3.1623e-03
+    65.0u 3.1623e-03    65.1u 5.6234e-03    73.0u 5.6234e-03
+    73.1u 1.0000e-02    81.0u 1.0000e-02    81.1u 1.7783e-02
+    89.0u 1.7783e-02    89.1u 3.1623e-02    97.0u 3.1623e-02
+    97.1u 5.6234e-02   105.0u 5.6234e-02 )

* ---- near the floor again, with input noise -----------------------------------
* -70 dBm holds 32 us and -65 dBm 12 us, each read over all but its first 8 and
* 4 us. -75 dBm has its own run of 68 us, read after 8 us, at 1.8 V alone,
* because only the wide range reads it and that range is stated at typical.
vampn  ampn 0 pwl(
+   0.0u 1.0000e-04   32.0u 1.0000e-04   32.1u 1.7783e-04   44.0u 1.7783e-04 )
vsel   sel  0 dc 0

* ---- seeded input noise, off until the noisy run ----------------------------
* The source gets its trrandom function by alter, because its breakpoints
* would slow the silent run about twofold. It starts 5 us into each noisy run
* for the same reason, 3 us before the first reading.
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
* KLU takes about an eighth off the transients, but ngspice runs no .noise with
* it, so it is set only after the noise run.
option klu

* a 2 ns step limit reads within 0.01 mV of a 1 ns one
save v(rssi) v(limp) v(limn) v(nunit) v(vdd)
tran 0.5n 105u 0 2n
write sweep.raw v(rssi) v(limp) v(limn) v(vdd)
destroy all

* ---- -70 and -65 dBm again, with input noise -------------------------------
alter vsel dc = 1
alter @vunit[trrandom] = [ 2 2n 5u $noise_sigma 0 ]
tran 0.5n 44u 0 2n
write sweep_noisy.raw v(rssi) v(nunit)
destroy all

* ---- -75 dBm with input noise, at typical supply ------------------------------
let supply = @vsup[dc]
if abs(supply - 1.8) lt 0.001
  alter @vampn[pwl] = [ 0 5.6234e-05 6.8e-05 5.6234e-05 ]
  tran 0.5n 68u 0 2n
  write sweep_wide.raw v(rssi) v(nunit)
end
.endc
.end
