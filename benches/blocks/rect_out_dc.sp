* =============================================================================
* rect_out_dc.sp   rssi_rect output compliance and input-pair headroom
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

* -----------------------------------------------------------------------------
* Rectifier under test
* -----------------------------------------------------------------------------
ib      vdd    nib    2.5u
vinp    inp    nvb    dc 0.2
vinn    inn    nvb    dc -0.2
vout    isum   0      0.6
xrect   vdd    0      inp    inn    isum   nib    rssi_rect

.control
op
let supply = v(vdd)
set vsup = "$&supply"

* -----------------------------------------------------------------------------
* Output current against isum
* -----------------------------------------------------------------------------
* Full wave is stood in for by 0.4 V of differential DC. The figure is the isum
* voltage at which the current falls 2% below its value at 0.6 V.
dc vout 0 $vsup 0.005
let iout = i(vout)
meas dc full_a find iout at=0.6
let target = 0.98*full_a
meas dc vdrop_v when iout=target cross=last
let vdrop_below_vdd_mv = ($vsup - vdrop_v)*1e3
let full_ua = full_a*1e6
print full_ua vdrop_below_vdd_mv

alter vinp dc=0
alter vinn dc=0
dc vout 0 $vsup 0.005
let iout = i(vout)
meas dc zero_a find iout at=0.6
let zero_na = zero_a*1e9
let zero_max_na = vecmax(abs(iout))*1e9
print zero_na zero_max_na

* -----------------------------------------------------------------------------
* Headroom at full limited swing
* -----------------------------------------------------------------------------
* Inputs at vb +- 0.3 V and isum at vdd - 0.3 V. The margin is the least
* Vds - Vdsat over one unit of each pair group and tail, both polarities.
let top = $vsup - 0.3
alter vout dc=$&top
set worst = 1
foreach swing 0.3 -0.3
  let negative = -$swing
  alter vinp dc=$swing
  alter vinn dc=$&negative
  op
  let margin = vector(6)
  let margin[0] = @m.xrect.xma.msky130_fd_pr__nfet_01v8[vds]-@m.xrect.xma.msky130_fd_pr__nfet_01v8[vdsat]
  let margin[1] = @m.xrect.xmab1.msky130_fd_pr__nfet_01v8[vds]-@m.xrect.xmab1.msky130_fd_pr__nfet_01v8[vdsat]
  let margin[2] = @m.xrect.xmb.msky130_fd_pr__nfet_01v8[vds]-@m.xrect.xmb.msky130_fd_pr__nfet_01v8[vdsat]
  let margin[3] = @m.xrect.xmbb1.msky130_fd_pr__nfet_01v8[vds]-@m.xrect.xmbb1.msky130_fd_pr__nfet_01v8[vdsat]
  let margin[4] = @m.xrect.xmtaila1.msky130_fd_pr__nfet_01v8[vds]-@m.xrect.xmtaila1.msky130_fd_pr__nfet_01v8[vdsat]
  let margin[5] = @m.xrect.xmtailb1.msky130_fd_pr__nfet_01v8[vds]-@m.xrect.xmtailb1.msky130_fd_pr__nfet_01v8[vdsat]
  let least = vecmin(margin)
  if least < $worst
    set worst = "$&least"
  end
  let edge = i(vout)*1e6
  echo "swing $swing V: iout $&edge uA, least Vds-Vdsat $&least V"
end
let pair_margin_mv = $worst*1e3
let ib_below_vdd_mv = ($vsup - v(nib))*1e3
print pair_margin_mv ib_below_vdd_mv
.endc
.end
