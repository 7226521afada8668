* =============================================================================
* rect_mc.sp   rssi_rect output step and leakage under mismatch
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
* isum is held at 0.7 V, the RSSI near -60 dBm.
ib      vdd    nib    2.5u
vinp    inp    nvb    dc 0 sin(0 0 10meg)
vinn    inn    nvb    dc 0 sin(0 0 10meg)
vout    isum   0      0.7
xrect   vdd    0      inp    inn    isum   nib    rssi_rect

.control
* -----------------------------------------------------------------------------
* This sample, then the same run with mismatch switched off
* -----------------------------------------------------------------------------
* Full wave is stood in for by 0.4 V of differential DC in either polarity.
* The mid-law point is a 150 mV peak sine, near a third of IR, and the top
* point a 550 mV sine, the limited swing of a gain stage through its tap.
foreach mismatch 1 0
  if $mismatch = 0
    alterparam MC_MM_SWITCH = 0
    reset
  end
  alter vinp dc=0
  alter vinn dc=0
  op
  let zero_a = i(vout)
  set zero_$mismatch = "$&zero_a"
  alter vinp dc=0.2
  alter vinn dc=-0.2
  op
  let plus_a = i(vout)
  set plus_$mismatch = "$&plus_a"
  alter vinp dc=-0.2
  alter vinn dc=0.2
  op
  let minus_a = i(vout)
  set minus_$mismatch = "$&minus_a"
  destroy all

  * output mirror starts from cut-off, so each sine settles for 8 us
  alter vinp dc=0
  alter vinn dc=0
  foreach point 1 2
    if $point = 1
      let half = 0.075
    else
      let half = 0.275
    end
    let minus = -half
    alter @vinp[sin] = [ 0 $&half 10meg ]
    alter @vinn[sin] = [ 0 $&minus 10meg ]
    tran 2n 9u 8u
    meas tran sine_a avg i(vout) from=8u to=9u
    set sine{$point}_$mismatch = "$&sine_a"
    destroy all
  end
  alter @vinp[sin] = [ 0 0 10meg ]
  alter @vinn[sin] = [ 0 0 10meg ]
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
let ir_ua = (($plus_1 + $minus_1)/2 - $zero_1)*1e6
let ir_nom_ua = (($plus_0 + $minus_0)/2 - $zero_0)*1e6
let ir_rel = ir_ua/ir_nom_ua
let half_ua = ($plus_1 - $minus_1)*1e6
let zero_na = $zero_1*1e9
let mid_err_pct = 100*($sine1_1 - $sine1_0)*1e6/ir_nom_ua
let top_err_pct = 100*($sine2_1 - $sine2_0)*1e6/ir_nom_ua
echo "ir_ua = $&ir_ua"
echo "ir_nom_ua = $&ir_nom_ua"
echo "ir_rel = $&ir_rel"
echo "half_ua = $&half_ua"
echo "zero_na = $&zero_na"
echo "mid_err_pct = $&mid_err_pct"
echo "top_err_pct = $&top_err_pct"
.endc
.end
