* =============================================================================
* noisy_draws.sp   scatter of the paired noisy readings over draws
* =============================================================================
.include fixture.spice
.options num_threads=1

vsup   vdd 0 {vdd}

* ---- -70 dBm to 23 us, then -65 dBm to 33 us, as in the sweep's noisy runs,
* ---- and later -75 dBm to 39 us, as in its wide runs ------------------------
vampn  ampn 0 pwl(
+   0.0u 1.0000e-04   23.0u 1.0000e-04   23.1u 1.7783e-04   33.0u 1.7783e-04 )
vsign  nsign 0 dc 0

* ---- unit draws played from a file, 2 ns apart from 12 us --------------------
anoise %vd([nunit 0]) noise_draws
.model noise_draws filesource (file="draws.txt" amploffset=[0] amplscale=[1]
+                              timeoffset=0 timescale=1 timerelative=false amplstep=true)

* ---- tone with a raised-cosine start; vnoise only refers the .noise run -----
vnoise nsrc 0 dc 0 ac 1
bemf   emf  0 v = v(ampn)*(time < 0.5u ? 0.5*(1 - cos(pi*time/0.5u)) : 1)*sin(2*pi*10e6*time)
+             + v(nsrc) + v(nsign)*v(nunit)

.control
* keep the usual trtol, which ngspice lowers to 1 for any XSPICE device
set xtrtol=7

* ---- no draws yet, so the file exists for the noise run ---------------------
setplot new
let step = vector(13501)
let instant = (step gt 0)*(12e-6 + 2e-9*(step - 1))
let draw = 0*step
setscale instant
wrdata draws.txt draw
destroy all

* ---- chain noise, which sizes the source ------------------------------------
noise v(limp,limn) vnoise dec 20 100k 1g
setplot noise1
write draws_noise.raw frequency inoise_spectrum onoise_spectrum
let noise_sigma = inoise_spectrum[40]/sqrt(4e-9)
set noise_sigma = "$&noise_sigma"
destroy all

* ---- silent references -----------------------------------------------------
option klu
save v(rssi) v(nunit) v(nsign)
tran 0.5n 33u 0 2n
write draws_silent.raw v(rssi)
destroy all

alter @vampn[pwl] = [ 0 5.6234e-05 3.9e-05 5.6234e-05 ]
tran 0.5n 39u 0 2n
write draws_wide_silent.raw v(rssi)
destroy all

* ---- six draws, each with its negative, at both schedules -------------------
foreach round 1 2 3 4 5 6
  setplot new
  let step = vector(13501)
  let instant = (step gt 0)*(12e-6 + 2e-9*(step - 1))
  let draw = (step gt 0)*sgauss(step)
  setscale instant
  wrdata draws.txt draw
  destroy all

  alter @vampn[pwl] = [ 0 1e-04 2.3e-05 1e-04 2.31e-05 1.7783e-04 3.3e-05 1.7783e-04 ]
  alter vsign dc = $noise_sigma
  tran 0.5n 33u 0 2n
  write draws_{$round}.raw v(rssi) v(nunit) v(nsign)
  destroy all

  alter vsign dc = -$noise_sigma
  tran 0.5n 33u 0 2n
  write draws_neg_{$round}.raw v(rssi) v(nunit) v(nsign)
  destroy all

  alter @vampn[pwl] = [ 0 5.6234e-05 3.9e-05 5.6234e-05 ]
  alter vsign dc = $noise_sigma
  tran 0.5n 39u 0 2n
  write draws_wide_{$round}.raw v(rssi) v(nunit) v(nsign)
  destroy all

  alter vsign dc = -$noise_sigma
  tran 0.5n 39u 0 2n
  write draws_wide_neg_{$round}.raw v(rssi) v(nunit) v(nsign)
  destroy all
end
.endc
.end
