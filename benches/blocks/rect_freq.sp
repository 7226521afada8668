* =============================================================================
* rect_freq.sp   rssi_rect mean output against input frequency
* =============================================================================
.options num_threads=1
.include ../../cells/rssi_rect.spice
.include ../../cells/rssi_gain.spice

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
* As in rect_law, each input rides on vb with half the differential amplitude
* and the 0.7 V source stands in for the load.
ib      vdd    nib    2.5u
vinp    inp    nvb    dc 0 sin(0 0 10meg)
vinn    inn    nvb    dc 0 sin(0 0 10meg)
vout    isum   0      0.7
xrect   vdd    0      inp    inn    isum   nib    rssi_rect

* -----------------------------------------------------------------------------
* Rectifier behind a limiting stage and its tap
* -----------------------------------------------------------------------------
* An overdriven stage drives a second one, whose limited output reaches the
* rectifier through a tap as in rssi_chain, with a third stage as its load. The
* stage's edges, its output pole and the tap's divider all shape what the
* rectifier sees in the chain.
ibg1    vdd    ib1    2.5u
ibg2    vdd    ib2    2.5u
ibg3    vdd    ib3    2.5u
ibl     vdd    nibl   2.5u
vdrvp   drvp   0      sin(1.2 0 10meg)
vdrvn   drvn   0      sin(1.2 0 10meg)
xdrive  vdd    0      drvp   drvn   o1p    o1n    nvb    ib1    rssi_gain
xstage  vdd    0      o1p    o1n    o2p    o2n    nvb    ib2    rssi_gain
xnext   vdd    0      o2p    o2n    o3p    o3n    nvb    ib3    rssi_gain
xctp    o2p    tp     sky130_fd_pr__cap_mim_m3_1 w=33.15 l=18.1
xctn    o2n    tn     sky130_fd_pr__cap_mim_m3_1 w=33.15 l=18.1
xrtp1   tp     tpm    0      sky130_fd_pr__res_high_po w=0.35 l=87.01
xrtp2   tpm    nvb    0      sky130_fd_pr__res_high_po w=0.35 l=87.01
xrtn1   tn     tnm    0      sky130_fd_pr__res_high_po w=0.35 l=87.01
xrtn2   tnm    nvb    0      sky130_fd_pr__res_high_po w=0.35 l=87.01
vlim    isuml  0      0.7
xrectl  vdd    0      tp     tn     isuml  nibl   rssi_rect

.control
* -----------------------------------------------------------------------------
* Mean output at each frequency
* -----------------------------------------------------------------------------
* 600 mV is the limited swing at a tap and 300 mV half of it, both peak
* differential. Each point settles for 8 us, because the output mirror starts
* from cut-off, and is read over the next 1 us, a whole number of periods at
* every frequency. The step limit keeps 200 points a period.
save i(vout) i(vlim) v(tp) v(tn)
foreach amp_mv 600 300
  foreach freq_mhz 1 5 8 10 12 20
    let half = $amp_mv/2000
    let minus = -half
    let step = 1/($freq_mhz*2e8)
    alter @vinp[sin] = [ 0 $&half {$freq_mhz}meg ]
    alter @vinn[sin] = [ 0 $&minus {$freq_mhz}meg ]
    tran $&step 9u 8u $&step
    meas tran mean avg i(vout) from=8u to=9u
    let mean_ua = mean*1e6
    set mean_{$freq_mhz} = "$&mean_ua"
    echo "mean_{$amp_mv}mv_{$freq_mhz}mhz_ua = $&mean_ua"
    destroy all
  end

  * deviation from the 10 MHz mean at 8 and 12 MHz, and the span over 8 to 12 MHz
  let low_pct = 100*($mean_8/$mean_10 - 1)
  let high_pct = 100*($mean_12/$mean_10 - 1)
  let span_pct = 100*($mean_12 - $mean_8)/$mean_10
  echo "dev_{$amp_mv}mv_8mhz_pct = $&low_pct"
  echo "dev_{$amp_mv}mv_12mhz_pct = $&high_pct"
  echo "span_{$amp_mv}mv_pct = $&span_pct"
end

* -----------------------------------------------------------------------------
* Mean output behind the stage at 8, 10 and 12 MHz
* -----------------------------------------------------------------------------
alter @vinp[sin] = [ 0 0 10meg ]
alter @vinn[sin] = [ 0 0 10meg ]
foreach freq_mhz 8 10 12
  let step = 1/($freq_mhz*2e8)
  alter @vdrvp[sin] = [ 1.2 0.2 {$freq_mhz}meg ]
  alter @vdrvn[sin] = [ 1.2 -0.2 {$freq_mhz}meg ]
  tran $&step 9u 8u $&step
  meas tran mean avg i(vlim) from=8u to=9u
  let tap = v(tp) - v(tn)
  meas tran tap_peak max tap from=8u to=9u
  let mean_ua = mean*1e6
  let tap_mv = tap_peak*1e3
  set mean_{$freq_mhz} = "$&mean_ua"
  echo "mean_stage_{$freq_mhz}mhz_ua = $&mean_ua"
  echo "tap_{$freq_mhz}mhz_mv = $&tap_mv"
  destroy all
end
let span_pct = 100*($mean_12 - $mean_8)/$mean_10
echo "span_stage_pct = $&span_pct"
.endc
.end
