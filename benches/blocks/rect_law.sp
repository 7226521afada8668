* =============================================================================
* rect_law.sp   rssi_rect mean output against input amplitude
* =============================================================================
.options num_threads=1
.include ../../cells/rssi_rect.spice

* -----------------------------------------------------------------------------
* Supply and vb replica
* -----------------------------------------------------------------------------
vdd     vdd    0      {vdd}
ivb     vdd    nvb    2.5u
xdvb    nvb    nvb    nsvb   0  sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrvb    nsvb   0      0         sky130_fd_pr__res_high_po w=0.35 l=139.7
cvb     nvb    0      10p

* -----------------------------------------------------------------------------
* Rectifier under test
* -----------------------------------------------------------------------------
* Each input rides on vb with half the differential amplitude. The 0.7 V source
* stands in for the load and its current is the output.
ib      vdd    nib    2.5u
vinp    inp    nvb    dc 0 ac 0.5     sin(0 0 10meg)
vinn    inn    nvb    dc 0 ac 0.5 180 sin(0 0 10meg)
vout    isum   0      0.7
xrect   vdd    0      inp    inn    isum   nib    rssi_rect

.control
* -----------------------------------------------------------------------------
* Pedestal, full wave and pin load
* -----------------------------------------------------------------------------
* A differential DC input of 0.4 V stands in for full wave.
op
let pedestal_ua = i(vout)*1e6
set pedestal = "$&pedestal_ua"
alter vinp dc=0.2
alter vinn dc=-0.2
op
let full_ua = i(vout)*1e6
let ir_ua = full_ua-$pedestal
set step = "$&ir_ua"
echo "pedestal_ua = $pedestal"
print full_ua ir_ua

* RECT1 runs at 1.5 ib
alter ib dc=3.75u
op
let full_r1_ua = i(vout)*1e6
set full_r1 = "$&full_r1_ua"
alter vinp dc=0
alter vinn dc=0
op
let ir_r1_ua = $full_r1 - i(vout)*1e6
print ir_r1_ua
alter ib dc=2.5u

ac lin 1 10meg 10meg
let cin_ff = -imag(i(vinp))/(6.2831853e7*0.5)*1e15
print cin_ff

* -----------------------------------------------------------------------------
* Law
* -----------------------------------------------------------------------------
* Peak differential amplitude in mV, mean output in uA, and the fraction of IR.
* Each point settles for 8 us, because the output mirror starts from cut-off and
* charges its gates with the small net current near threshold.
set previous_mv = 0
set previous_fraction = 0
set a50_mv = 0
foreach amp_mv 1 1.259 1.585 1.995 2.512 3.162 3.981 5.012 6.31 7.943 10 12.59 15.85 19.95 25.12 31.62 39.81 50.12 63.1 79.43 100 125.9 158.5 199.5 251.2 316.2 398.1 501.2 631 794.3 1000
  let half = $amp_mv/2000
  let minus = -half
  alter @vinp[sin] = [ 0 $&half 10meg ]
  alter @vinn[sin] = [ 0 $&minus 10meg ]
  tran 2n 9u 8u
  meas tran mean avg i(vout) from=8u to=9u
  let iout_ua = mean*1e6
  let fraction = (iout_ua-$pedestal)/$step
  echo "law $amp_mv mV  $&iout_ua uA  $&fraction"
  if fraction >= 0.5
    if $a50_mv = 0
      let a50 = $previous_mv*($amp_mv/$previous_mv)^((0.5-$previous_fraction)/(fraction-$previous_fraction))
      set a50_mv = "$&a50"
    end
  end
  set previous_mv = $amp_mv
  set previous_fraction = "$&fraction"
end
echo "a50_mv = $a50_mv"
.endc
.end
