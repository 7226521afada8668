* =============================================================================
* noise.sp   input-referred noise and its main contributors
* =============================================================================
.include fixture.spice
.options num_threads=1

vsup   vdd 0 {vdd}
vemf   emf 0 dc 0 ac 1

.control
* ---- density at 10 MHz with every device's share ----------------------------
noise v(limp,limn) vemf lin 1 10meg 10meg 1
setplot noise1
write noise_10meg.raw all
setplot
destroy all

* ---- spectrum for the noise bandwidth ---------------------------------------
noise v(limp,limn) vemf dec 20 100k 1g
setplot noise1
write noise_spectrum.raw all
destroy all
ac dec 20 100k 1g
write noise_gain.raw v(limp) v(limn)
.endc
.end
