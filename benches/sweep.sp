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
* Each noisy run is made twice, with the noise and then with its negative, and
* the two readings are averaged. Terms of odd order in the noise cancel in the
* pair, so it reads the lift with a fraction of one draw's scatter.
* -70 dBm holds to 23 us and is read over its last 8 us, -65 dBm holds to 33 us
* and is read over its last 4 us. -75 dBm has its own pair of runs, 39 us long
* and read over the last 24 us, at 1.8 V alone, because only the wide range
* reads it and that range is stated at typical.
vampn  ampn 0 pwl(
+   0.0u 1.0000e-04   23.0u 1.0000e-04   23.1u 1.7783e-04   33.0u 1.7783e-04 )
vsel   sel  0 dc 0
vsign  nsign 0 dc 0

* ---- seeded input noise, played from a file ---------------------------------
* Unit draws are made in the control section, 2 ns apart from 12 us, and both
* runs of a pair play the same file, which ngspice reads again at each run.
* trrandom could not repeat its draws, because a deck may not set its own
* seed. vsign scales the draws to the density of the .noise run, with either
* sign. The file holds zeros until the silent run is done, because its edges
* would slow that run. The noise starts 3 us before the first reading, so the
* settling before it runs at the silent staircase's speed.
anoise %vd([nunit 0]) noise_draws
.model noise_draws filesource (file="sweep_draws.txt" amploffset=[0] amplscale=[1]
+                              timeoffset=0 timescale=1 timerelative=false amplstep=true)

* ---- tone with a raised-cosine start; vnoise only refers the .noise run -----
vnoise nsrc 0 dc 0 ac 1
bemf   emf  0 v = (v(sel) > 0.5 ? v(ampn) : v(amp))
+             * (time < 0.5u ? 0.5*(1 - cos(pi*time/0.5u)) : 1)*sin(2*pi*10e6*time)
+             + v(nsrc) + v(nsign)*v(nunit)

.control
* keep the usual trtol, which ngspice lowers to 1 for any XSPICE device
set xtrtol=7

* ---- no draws yet, so the file exists and the silent run sees no edges ------
setplot new
let step = vector(13501)
let instant = (step gt 0)*(12e-6 + 2e-9*(step - 1))
let draw = 0*step
setscale instant
wrdata sweep_draws.txt draw
destroy all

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
save v(rssi) v(limp) v(limn) v(nunit) v(nsign) v(emf) v(vdd)
tran 0.5n 105u 0 2n
write sweep.raw v(rssi) v(limp) v(limn) v(vdd)
destroy all

* ---- the noisy runs' schedule, silent, for the lift ------------------------
* The staircase's low levels still settle when they are read, so the lift is
* taken against this run.
alter vsel dc = 1
tran 0.5n 33u 0 2n
write sweep_quiet.raw v(rssi)
destroy all

* ---- unit draws of the noise source, zero until 12 us -----------------------
setplot new
let step = vector(13501)
let instant = (step gt 0)*(12e-6 + 2e-9*(step - 1))
let draw = (step gt 0)*sgauss(step)
setscale instant
wrdata sweep_draws.txt draw
destroy all

* ---- -70 and -65 dBm again, with the noise and its negative -----------------
alter vsign dc = $noise_sigma
tran 0.5n 33u 0 2n
write sweep_noisy.raw v(rssi) v(nunit) v(nsign) v(emf)
destroy all

alter vsign dc = -$noise_sigma
tran 0.5n 33u 0 2n
write sweep_noisy_neg.raw v(rssi) v(nunit) v(nsign) v(emf)
destroy all

* ---- -75 dBm with the noise and its negative, at typical supply --------------
let supply = @vsup[dc]
if abs(supply - 1.8) lt 0.001
  alter @vampn[pwl] = [ 0 5.6234e-05 3.9e-05 5.6234e-05 ]
  alter vsign dc = 0
  tran 0.5n 39u 0 2n
  write sweep_wide_quiet.raw v(rssi)
  destroy all

  alter vsign dc = $noise_sigma
  tran 0.5n 39u 0 2n
  write sweep_wide.raw v(rssi) v(nunit) v(nsign) v(emf)
  destroy all

  alter vsign dc = -$noise_sigma
  tran 0.5n 39u 0 2n
  write sweep_wide_neg.raw v(rssi) v(nunit) v(nsign) v(emf)
end
.endc
.end
