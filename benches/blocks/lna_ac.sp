* =============================================================================
* lna_ac.sp   rssi_lna gain, band edges and noise from 50 ohm
* =============================================================================
* Use the default sparse solver here, because KLU breaks .noise.

.options num_threads=1
.include ../../cells/rssi_lna.spice
.include ../../cells/rssi_gain.spice

* -----------------------------------------------------------------------------
* Supply, vb replica and bias currents
* -----------------------------------------------------------------------------
vdd     vdd    0      {vdd}
vmeas   vdd    vddl   0
ivb     vdd    nvb    2.5u
xdvb    nvb    nvb    nsvb   0  sky130_fd_pr__nfet_01v8  w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrvb    nsvb   0      0      sky130_fd_pr__res_high_po  w=0.35 l=139.7
cvb     nvb    0      10p
iblna   vdd    ibl    2.5u
ibg1    vdd    ibg    2.5u

* ripple on vb, off for the forward runs
vvbac   nvb    vbl    dc 0 ac 0

* -----------------------------------------------------------------------------
* 50 ohm differential source, LNA and its chain load
* -----------------------------------------------------------------------------
vemf    emf    0      dc 0 ac 1
esrcp   srcp   cm     emf    0   0.5
esrcn   srcn   cm     emf    0  -0.5
vcm     cm     0      0.9
rsrcp   srcp   inp    25
rsrcn   srcn   inn    25
xdut    vddl   0  inp  inn  o1p  o1n  vbl  ibl  rssi_lna
xg1     vdd    0  o1p  o1n  o2p  o2n  nvb  ibg  rssi_gain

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
op
let idd_ua = i(vmeas)*1e6
let itail_ua = @m.xdut.xm3.msky130_fd_pr__nfet_01v8[id]*1e6
let vib = v(ibl)
let vtail = v(xdut.tail)
let vout = v(o1p)
let vgate = v(xdut.gp)
let tail_margin_v = v(xdut.tail) - v(xdut.tg) - @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let pair_margin_v = v(o1n) - v(xdut.tail) - @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]
print idd_ua itail_ua vib vtail vout vgate tail_margin_v pair_margin_v

* gain and band edges
ac dec 50 1k 2g
let gain = db(v(o1p) - v(o1n))
let gate = db(v(xdut.gp) - v(xdut.gn))
meas ac g10 find gain at=10e6
meas ac gg10 find gate at=10e6
meas ac gpeak max gain
let edge = gpeak - 3
meas ac flow when gain=edge rise=1
meas ac fhigh when gain=edge fall=1
let gain_db = g10
let input_loss_db = -gg10
let f_low_mhz = flow/1e6
let f_high_mhz = fhigh/1e6
let yin = -i(esrcp)/v(inp)
let cin = imag(yin)/(2*pi*frequency)
meas ac c10 find cin at=10e6
let cin_pf = c10*1e12
print gain_db f_low_mhz f_high_mhz input_loss_db cin_pf

* vb ripple reaching vb_in
alter vemf ac = 0
alter vvbac ac = 1
ac lin 1 10e6 10e6
let vbin_att_db = -db(v(xdut.vbin))
print vbin_att_db

* noise referred to the source EMF
alter vemf ac = 1
alter vvbac ac = 0
noise v(o2p,o2n) vemf lin 1 10e6 10e6 1
let gain = onoise_spectrum/inoise_spectrum
let vn_nv = inoise_spectrum*1e9
let src = {onoise_rsrcp}^2 + {onoise_rsrcn}^2
let pair = {onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8}^2 + {onoise.m.xdut.xm2.msky130_fd_pr__nfet_01v8}^2
let flick = {onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8.1overf}^2 + {onoise.m.xdut.xm2.msky130_fd_pr__nfet_01v8.1overf}^2
let rd = {onoise_r.xdut.xrdp1.rbody}^2 + {onoise_r.xdut.xrdp1.rhead}^2 + {onoise_r.xdut.xrdp2.rbody}^2 + {onoise_r.xdut.xrdp2.rhead}^2
+ + {onoise_r.xdut.xrdn1.rbody}^2 + {onoise_r.xdut.xrdn1.rhead}^2 + {onoise_r.xdut.xrdn2.rbody}^2 + {onoise_r.xdut.xrdn2.rhead}^2
let r1 = {onoise_r.xdut.xr1p1.rbody}^2 + {onoise_r.xdut.xr1p1.rhead}^2 + {onoise_r.xdut.xr1p2.rbody}^2 + {onoise_r.xdut.xr1p2.rhead}^2
+ + {onoise_r.xdut.xr1n1.rbody}^2 + {onoise_r.xdut.xr1n1.rhead}^2 + {onoise_r.xdut.xr1n2.rbody}^2 + {onoise_r.xdut.xr1n2.rhead}^2
let own = pair + rd + r1 + {onoise.m.xdut.xm3.msky130_fd_pr__nfet_01v8}^2 + {onoise_r.xdut.xrt.rbody}^2 + {onoise_r.xdut.xrf1.rbody}^2 + {onoise_r.xdut.xrf2.rbody}^2
let vn_source_nv = sqrt(src)/gain*1e9
let vn_pair_nv = sqrt(pair)/gain*1e9
let vn_pair_flicker_nv = sqrt(flick)/gain*1e9
let vn_loads_nv = sqrt(rd)/gain*1e9
let vn_r1in_nv = sqrt(r1)/gain*1e9
let vn_g1_nv = sqrt(onoise_spectrum^2 - src - own)/gain*1e9
print vn_nv vn_source_nv vn_pair_nv vn_pair_flicker_nv vn_loads_nv vn_r1in_nv vn_g1_nv
.endc

.end
