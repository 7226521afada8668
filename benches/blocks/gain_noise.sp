* =============================================================================
* gain_noise.sp   rssi_gain input-referred noise at 10 MHz
* =============================================================================
* Use the default sparse solver here, because KLU breaks .noise.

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

* -----------------------------------------------------------------------------
* Noiseless differential drive, stage under test and chain load
* -----------------------------------------------------------------------------
vin     drive  0      dc 0 ac 1
einp    inp    cm     drive  0   0.5
einn    inn    cm     drive  0  -0.5
vcm     cm     0      1.2
xdut    vdd    0  inp  inn  o1p  o1n  nvb  ib1  rssi_gain
xnext   vdd    0  o1p  o1n  o2p  o2n  nvb  ib2  rssi_gain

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

.control
noise v(o1p,o1n) vin lin 1 10e6 10e6 1
let gain = onoise_spectrum/inoise_spectrum
let vn_g_nv = inoise_spectrum*1e9

* contributions referred to the input
let pair = {onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8}^2 + {onoise.m.xdut.xm2.msky130_fd_pr__nfet_01v8}^2
let flick = {onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8.1overf}^2 + {onoise.m.xdut.xm2.msky130_fd_pr__nfet_01v8.1overf}^2
let rs = {onoise_r.xdut.xrs1.rbody}^2 + {onoise_r.xdut.xrs1.rhead}^2 + {onoise_r.xdut.xrs2.rbody}^2 + {onoise_r.xdut.xrs2.rhead}^2
let rd = {onoise_r.xdut.xrdp1.rbody}^2 + {onoise_r.xdut.xrdp1.rhead}^2 + {onoise_r.xdut.xrdp2.rbody}^2 + {onoise_r.xdut.xrdp2.rhead}^2
+ + {onoise_r.xdut.xrdp3.rbody}^2 + {onoise_r.xdut.xrdp3.rhead}^2 + {onoise_r.xdut.xrdp4.rbody}^2 + {onoise_r.xdut.xrdp4.rhead}^2
+ + {onoise_r.xdut.xrdn1.rbody}^2 + {onoise_r.xdut.xrdn1.rhead}^2 + {onoise_r.xdut.xrdn2.rbody}^2 + {onoise_r.xdut.xrdn2.rhead}^2
+ + {onoise_r.xdut.xrdn3.rbody}^2 + {onoise_r.xdut.xrdn3.rhead}^2 + {onoise_r.xdut.xrdn4.rbody}^2 + {onoise_r.xdut.xrdn4.rhead}^2
let r1 = {onoise_r.xdut.xr1p1.rbody}^2 + {onoise_r.xdut.xr1p1.rhead}^2 + {onoise_r.xdut.xr1p2.rbody}^2 + {onoise_r.xdut.xr1p2.rhead}^2
+ + {onoise_r.xdut.xr1n1.rbody}^2 + {onoise_r.xdut.xr1n1.rhead}^2 + {onoise_r.xdut.xr1n2.rbody}^2 + {onoise_r.xdut.xr1n2.rhead}^2
let tails = {onoise.m.xdut.xm3.msky130_fd_pr__nfet_01v8}^2 + {onoise.m.xdut.xm4.msky130_fd_pr__nfet_01v8}^2
+ + {onoise_r.xdut.xrtp1.rbody}^2 + {onoise_r.xdut.xrtp1.rhead}^2 + {onoise_r.xdut.xrtp2.rbody}^2 + {onoise_r.xdut.xrtp2.rhead}^2
+ + {onoise_r.xdut.xrtn1.rbody}^2 + {onoise_r.xdut.xrtn1.rhead}^2 + {onoise_r.xdut.xrtn2.rbody}^2 + {onoise_r.xdut.xrtn2.rhead}^2
let vn_pair_nv = sqrt(pair)/gain*1e9
let vn_pair_flicker_nv = sqrt(flick)/gain*1e9
let vn_rs_nv = sqrt(rs)/gain*1e9
let vn_rd_nv = sqrt(rd)/gain*1e9
let vn_r1_nv = sqrt(r1)/gain*1e9
let vn_tails_nv = sqrt(tails)/gain*1e9
print vn_g_nv vn_pair_nv vn_pair_flicker_nv vn_rs_nv vn_rd_nv vn_r1_nv vn_tails_nv
.endc

.end
