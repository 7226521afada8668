* =============================================================================
* rect_freq.sp   rssi_rect mean output against input frequency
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
* As in rect_law, each input rides on vb with half the differential amplitude
* and the 0.7 V source stands in for the load.
ib      vdd    nib    2.5u
vinp    inp    nvb    dc 0 sin(0 0 10meg)
vinn    inn    nvb    dc 0 sin(0 0 10meg)
vout    isum   0      0.7
xrect   vdd    0      inp    inn    isum   nib    rssi_rect

.control
* -----------------------------------------------------------------------------
* Mean output at each frequency
* -----------------------------------------------------------------------------
* 600 mV is the limited swing at a tap and 300 mV half of it, both peak
* differential. Each point settles for 8 us, because the output mirror starts
* from cut-off, and is read over the next 1 us, a whole number of periods at
* every frequency. The step limit keeps 200 points a period.
save i(vout)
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
.endc
.end
