* =============================================================================
* gain_ac.sp   rssi_gain gain, band edges and input load
* =============================================================================

.options num_threads=1
.include ../../cells/rssi_gain.spice

* -----------------------------------------------------------------------------
* Supply, vb replica and bias currents
* -----------------------------------------------------------------------------
vdd     vdd    0      {vdd}
vmeas   vdd    vddg   0
ivb     vdd    nvb    2.5u
xdvb    nvb    nvb    nsvb   0  sky130_fd_pr__nfet_01v8  w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrvb    nsvb   0      0      sky130_fd_pr__res_high_po  w=0.35 l=139.7
cvb     nvb    0      10p
ibg1    vdd    ib1    2.5u
ibg2    vdd    ib2    2.5u

* -----------------------------------------------------------------------------
* Stage under test and its chain load
* -----------------------------------------------------------------------------
vinp    inp    0      dc 1.2 ac 0.5
vinn    inn    0      dc 1.2 ac 0.5 180
xdut    vddg   0  inp  inn  o1p  o1n  nvb  ib1  rssi_gain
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
op
let idd_ua = i(vmeas)*1e6
let itail_ua = @m.xdut.xm3.msky130_fd_pr__nfet_01v8[id]*1e6
let vib = v(ib1)
let vsrc = v(xdut.sp)
let vout = v(o1p)
let vgate = v(xdut.gp)
print idd_ua itail_ua vib vsrc vout vgate

ac dec 50 10k 1g
let gain = db(v(o1p) - v(o1n))
let gate = db(v(xdut.gp) - v(xdut.gn))
meas ac g10 find gain at=10e6
meas ac gg10 find gate at=10e6
meas ac gpeak max gain
let edge = gpeak - 3
meas ac flow when gain=edge rise=1
meas ac fhigh when gain=edge fall=1
let gain_db = g10
let gate_loss_db = gg10
let f_low_mhz = flow/1e6
let f_high_mhz = fhigh/1e6
let yin = -i(vinp)/v(inp)
let cin = imag(yin)/(2*pi*frequency)
let rin = 1/real(yin)
meas ac c10 find cin at=10e6
meas ac r10 find rin at=10e6
let cin_ff = c10*1e15
let rin_kohm = r10/1e3
print gain_db f_low_mhz f_high_mhz gate_loss_db cin_ff rin_kohm
.endc

.end
