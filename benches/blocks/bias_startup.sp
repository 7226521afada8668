* =============================================================================
* bias_startup.sp   rssi_bias start-up from a 1 us supply ramp
* =============================================================================

* Gear integration is used because trapezoidal integration rings on the probe
* currents after a fast supply edge and spoils the 1% settling test.
.options num_threads=1 method=gear
.include ../../cells/rssi_bias.spice

* -----------------------------------------------------------------------------
* Supplies and reference
* -----------------------------------------------------------------------------
* The reference has its own supply and is present from t = 0.
vdd     vdd    0      pwl(0 0 1u {vdd})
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

.control
set num_threads=1
save v(vb) i(vdd) i(vmlna) i(vmg1) i(vmg2) i(vmg3) i(vmg4) i(vmg5) i(vmg6) i(vmg7) i(vmg8)
+ i(vmr1) i(vmr2) i(vmr3) i(vmr4) i(vmr5) i(vmr6) i(vmr7) i(vmr8) i(vmr9) i(vmr10)
tran 10n 30u 0 20n

* final values at the end of the run
let n_last = length(time) - 1
let vb_final = v(vb)[n_last]
let ib_g1_final = i(vmg1)[n_last]
let ib_r1_final = i(vmr1)[n_last]
let idd_final = -i(vdd)[n_last]
echo "vb_final = $&vb_final"
echo "ib_g1_final = $&ib_g1_final"
echo "ib_r1_final = $&ib_r1_final"
echo "idd_final = $&idd_final"

* last time outside 1% of final, vb and every output
let vb_out = abs(v(vb) / vb_final - 1) gt 0.01
let t_settle_vb = vecmax(time * vb_out)
echo "t_settle_vb = $&t_settle_vb"
let t_settle_ib_max = 0
let peak_ib_max = 0
foreach out lna g1 g2 g3 g4 g5 g6 g7 g8 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10
  let current = i(vm$out)
  let current_final = current[n_last]
  let current_out = abs(current / current_final - 1) gt 0.01
  let t_settle = vecmax(time * current_out)
  let peak = vecmax(current) / current_final
  echo "t_settle_ib_$out = $&t_settle"
  if t_settle gt t_settle_ib_max
    let t_settle_ib_max = t_settle
  end
  if peak gt peak_ib_max
    let peak_ib_max = peak
  end
end
echo "t_settle_ib_max = $&t_settle_ib_max"

* the later of vb and the slowest output
let t_settle_bias = t_settle_ib_max
if t_settle_vb gt t_settle_bias
  let t_settle_bias = t_settle_vb
end
echo "t_settle_bias = $&t_settle_bias"

* overshoot above final
let vb_peak = vecmax(v(vb)) / vb_final
echo "vb_peak_ratio = $&vb_peak"
echo "ib_peak_ratio = $&peak_ib_max"
.endc

.end
