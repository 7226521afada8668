* =============================================================================
* load_ac.sp   rssi_load transresistance, poles, ripple and settling
* =============================================================================

.options num_threads=1
.include ../../cells/rssi_load.spice

* -----------------------------------------------------------------------------
* Load under test
* -----------------------------------------------------------------------------
.param ripple=0
xload   0      isum   rssi   rssi_load
cadc    rssi   0      1p

* The rectifiers source their current from the supply
vdd     vdd    0      {vdd}

* 10 uA step, and the small-signal drive for .ac
istep   vdd    isum   dc 0 ac 1 pwl(0 0 1u 0 1.001u 10u)

* Rectified 10 MHz current of 20 uA mean, as if every rectifier were at full
* wave with no filtering of its own. Switched on for the ripple run only.
bripple vdd    isum   i = ripple*20u*1.5707963*abs(sin(6.2831853e7*time))

.control
* -----------------------------------------------------------------------------
* Transresistance and poles
* -----------------------------------------------------------------------------
ac dec 50 1k 100meg
let zt = abs(v(rssi))
let rdc = zt[0]
meas ac f3db when zt=0.70710678*rdc fall=1
meas ac z20 find zt at=20meg
let rdc_kohm = rdc/1e3
let f3db_khz = f3db/1e3
let atten20_db = 20*log10(z20/rdc)
print rdc_kohm f3db_khz atten20_db

pz isum 0 rssi 0 cur pol
let wa = abs(real({pole(1)}))
let wb = abs(real({pole(2)}))
let pole_low_khz = (wa+wb-abs(wa-wb))/2/6.2831853/1e3
let pole_high_khz = (wa+wb+abs(wa-wb))/2/6.2831853/1e3
print pole_low_khz pole_high_khz

* -----------------------------------------------------------------------------
* Ripple and step
* -----------------------------------------------------------------------------
tran 2n 30u
meas tran sfinal avg v(rssi) from=28u to=30u
let serr = abs(v(rssi)-sfinal)
meas tran tlast when serr=10m cross=last
let settle_us = (tlast-1u)*1e6
print settle_us

alterparam ripple=1
reset
tran 0.5n 30u 0 2n
meas tran rmax max v(rssi) from=29u to=30u
meas tran rmin min v(rssi) from=29u to=30u
let ripple_mv = (rmax-rmin)*1e3
* slope of the reading is Rout times 2 uA per 10 dB
let ripple_db = ripple_mv/(0.2*ac1.rdc_kohm)
print ripple_mv ripple_db
.endc
.end
