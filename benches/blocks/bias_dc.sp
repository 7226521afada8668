* =============================================================================
* bias_dc.sp   rssi_bias output currents, vb, supply and headroom
* =============================================================================

.options num_threads=1
.include ../../cells/rssi_bias.spice

* -----------------------------------------------------------------------------
* Supplies and reference
* -----------------------------------------------------------------------------
vdd     vdd    0      {vdd}
vbench  bench  0      1.8
iref    bench  iref   10u

* -----------------------------------------------------------------------------
* Bias under test, every output into a block diode
* -----------------------------------------------------------------------------
xbias vdd 0 iref vb vb ib_lna ib_g1 ib_g2 ib_g3 ib_g4 ib_g5 ib_g6 ib_g7 ib_g8
+ ib_r1 ib_r2 ib_r3 ib_r4 ib_r5 ib_r6 ib_r7 ib_r8 ib_r9 ib_r10 rssi_bias

.subckt blockdiode ib
xdiode  ib     ib     0  0  sky130_fd_pr__nfet_01v8  w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends blockdiode

vmlna   ib_lna  dlna   0
vmg1    ib_g1   dg1    0
vmg2    ib_g2   dg2    0
vmg3    ib_g3   dg3    0
vmg4    ib_g4   dg4    0
vmg5    ib_g5   dg5    0
vmg6    ib_g6   dg6    0
vmg7    ib_g7   dg7    0
vmg8    ib_g8   dg8    0
vmr1    ib_r1   dr1    0
vmr2    ib_r2   dr2    0
vmr3    ib_r3   dr3    0
vmr4    ib_r4   dr4    0
vmr5    ib_r5   dr5    0
vmr6    ib_r6   dr6    0
vmr7    ib_r7   dr7    0
vmr8    ib_r8   dr8    0
vmr9    ib_r9   dr9    0
vmr10   ib_r10  dr10   0

xdlna   dlna    blockdiode
xdg1    dg1     blockdiode
xdg2    dg2     blockdiode
xdg3    dg3     blockdiode
xdg4    dg4     blockdiode
xdg5    dg5     blockdiode
xdg6    dg6     blockdiode
xdg7    dg7     blockdiode
xdg8    dg8     blockdiode
xdr1    dr1     blockdiode
xdr2    dr2     blockdiode
xdr3    dr3     blockdiode
xdr4    dr4     blockdiode
xdr5    dr5     blockdiode
xdr6    dr6     blockdiode
xdr7    dr7     blockdiode
xdr8    dr8     blockdiode
xdr9    dr9     blockdiode
xdr10   dr10    blockdiode

* vb impedance probe, no DC
ivbz    0      vb     dc 0 ac 1

* -----------------------------------------------------------------------------
* Second copy for headroom, ib_g1 held by a source
* -----------------------------------------------------------------------------
* Its own supply source keeps its current out of the first copy's total.
vddh    vddh   0      {vdd}
irefh   bench  irefh  10u
vhead   hg1    0      0.6
xbiash vddh 0 irefh vbh vbh hlna hg1 hg2 hg3 hg4 hg5 hg6 hg7 hg8
+ hr1 hr2 hr3 hr4 hr5 hr6 hr7 hr8 hr9 hr10 rssi_bias
xdhlna hlna  blockdiode
xdhg2  hg2   blockdiode
xdhg3  hg3   blockdiode
xdhg4  hg4   blockdiode
xdhg5  hg5   blockdiode
xdhg6  hg6   blockdiode
xdhg7  hg7   blockdiode
xdhg8  hg8   blockdiode
xdhr1  hr1   blockdiode
xdhr2  hr2   blockdiode
xdhr3  hr3   blockdiode
xdhr4  hr4   blockdiode
xdhr5  hr5   blockdiode
xdhr6  hr6   blockdiode
xdhr7  hr7   blockdiode
xdhr8  hr8   blockdiode
xdhr9  hr9   blockdiode
xdhr10 hr10  blockdiode

.control
set num_threads=1
op

* output currents and ratios, RECT1 (tenth in the list) at 3.75 uA
let nominal = unitvec(19) * 2.5e-6
let nominal[9] = 3.75e-6
let k = 0
let ratio_min = 10
let ratio_max = 0
let vpin_max = 0
foreach out lna g1 g2 g3 g4 g5 g6 g7 g8 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10
  let current = i(vm$out)
  let ratio = current / nominal[k]
  echo "ib_$out = $&current"
  echo "ratio_$out = $&ratio"
  if ratio lt ratio_min
    let ratio_min = ratio
  end
  if ratio gt ratio_max
    let ratio_max = ratio
  end
  if v(ib_$out) gt vpin_max
    let vpin_max = v(ib_$out)
  end
  let k = k + 1
end
echo "ratio_min = $&ratio_min"
echo "ratio_max = $&ratio_max"

* vb, supply and operating points
let vb_dc = v(vb)
let vb_offset = v(vb) - v(xbias.replica)
let idd = -i(vdd)
let v_iref = v(iref)
let vsg_diode = v(vdd) - v(xbias.pgate)
let ib_pin_max = vpin_max
let ib_pin_limit = v(vdd) - 0.35
echo "vb = $&vb_dc"
echo "vb_offset = $&vb_offset"
echo "idd = $&idd"
echo "v_iref = $&v_iref"
echo "vsg_diode = $&vsg_diode"
echo "ib_pin_max = $&ib_pin_max"
echo "ib_pin_limit = $&ib_pin_limit"

* start-up aid and slew boost, both must be off
let aid_current = @m.xbias.xnaid.msky130_fd_pr__nfet_01v8[id]
let boost_current = @m.xbias.xnboost.msky130_fd_pr__nfet_01v8[id]
echo "aid_current = $&aid_current"
echo "boost_current = $&boost_current"

* headroom, ib_g1 from 0.6 V to vdd - 0.35 V
let head_low = i(vhead)
set head_low = "$&head_low"
alter vhead dc = $&ib_pin_limit
op
let head_low = $head_low
let head_high = i(vhead)
let head_change_pct = 100 * (head_high - head_low) / head_low
echo "head_ib_low = $&head_low"
echo "head_ib_high = $&head_high"
echo "head_change_pct = $&head_change_pct"

* vb impedance at 10 MHz
ac lin 1 10meg 10meg
let zvb = mag(v(vb))
echo "zvb_10meg = $&zvb"
.endc

.end
