* =============================================================================
* stage_tran.sp   rssi_gain limited swing and saturation margins
* =============================================================================
* A first stage, itself overdriven, drives the stage under test, so the DUT sees
* a real limited waveform from a real source impedance.

.options num_threads=1
.include ../../cells/rssi_gain.spice

* -----------------------------------------------------------------------------
* Supply, vb replica and bias currents
* -----------------------------------------------------------------------------
vdd     vdd    0      {vdd}
ivb     vdd    nvb    2.5u
xdvb    nvb    nvb    nsvb   0  sky130_fd_pr__nfet_01v8  w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrvb    nsvb   0      0      sky130_fd_pr__res_high_po  w=0.35 l=139.7
cvb     nvb    0      10p
ibg1    vdd    ib1    2.5u
ibg2    vdd    ib2    2.5u
ibg3    vdd    ib3    2.5u

* -----------------------------------------------------------------------------
* Driver, stage under test and chain load
* -----------------------------------------------------------------------------
vinp    inp    0      sin(1.2  0.2 10meg)
vinn    inn    0      sin(1.2 -0.2 10meg)
xdrive  vdd    0  inp  inn  o1p  o1n  nvb  ib1  rssi_gain
xdut    vdd    0  o1p  o1n  o2p  o2n  nvb  ib2  rssi_gain
xnext   vdd    0  o2p  o2n  o3p  o3n  nvb  ib3  rssi_gain

* rectifier stand-in, two gates of 4/0.5 a side, and output wire
.subckt gateload node
xg1     0  node  0  0  sky130_fd_pr__nfet_01v8  w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg2     0  node  0  0  sky130_fd_pr__nfet_01v8  w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire   node 0  15f
.ends gateload
xl1p    o1p    gateload
xl1n    o1n    gateload
xl2p    o2p    gateload
xl2n    o2n    gateload
xl3p    o3p    gateload
xl3n    o3n    gateload

.save v(o2p) v(o2n) v(nvb) v(xdut.gp) v(xdut.gn) v(xdut.sp) v(xdut.sn) v(xdut.tp) v(xdut.tn)
.save @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xm4.msky130_fd_pr__nfet_01v8[vdsat]

.control
tran 0.2n 4u
let out = v(o2p) - v(o2n)
let gate = v(xdut.gp) - v(nvb)
let pair1 = v(o2n) - v(xdut.sp) - @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let pair2 = v(o2p) - v(xdut.sn) - @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let tail1 = v(xdut.sp) - v(xdut.tp) - @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let tail2 = v(xdut.sn) - v(xdut.tn) - @m.xdut.xm4.msky130_fd_pr__nfet_01v8[vdsat]
let drain = v(o2p)
meas tran outmax max out from=3u to=4u
meas tran outmin min out from=3u to=4u
meas tran gatemax max gate from=3u to=4u
meas tran drainmin min drain from=3u to=4u
meas tran p1 min pair1 from=3u to=4u
meas tran p2 min pair2 from=3u to=4u
meas tran t1 min tail1 from=3u to=4u
meas tran t2 min tail2 from=3u to=4u
let swing_pk_v = (outmax - outmin)/2
let gate_pk_v = gatemax
let drain_min_v = drainmin
let pair_margin_v = min(p1, p2)
let tail_margin_v = min(t1, t2)
print swing_pk_v gate_pk_v drain_min_v pair_margin_v tail_margin_v
.endc

.end
