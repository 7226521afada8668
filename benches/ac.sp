* =============================================================================
* ac.sp   small-signal gain, passband and reverse transfer
* =============================================================================
.include fixture.spice
.options num_threads=1

vsup   vdd 0 {vdd}
vemf   emf 0 dc 0 ac 1

* ---- reverse drive into the limiter output, off for the forward run ---------
iback  limp limn dc 0 ac 0

.control
ac dec 40 100k 1g
* the pins of each stage, for its poles in place
write ac.raw v(limp) v(limn) v(inp) v(inn)
+ v(xdut.xchain.s1p) v(xdut.xchain.s1n) v(xdut.xchain.s2p) v(xdut.xchain.s2n)
+ v(xdut.xchain.s3p) v(xdut.xchain.s3n) v(xdut.xchain.s4p) v(xdut.xchain.s4n)
+ v(xdut.xchain.s5p) v(xdut.xchain.s5n) v(xdut.xchain.s6p) v(xdut.xchain.s6n)
+ v(xdut.xchain.s7p) v(xdut.xchain.s7n) v(xdut.xchain.s8p) v(xdut.xchain.s8n)
destroy all

* ---- reverse transfer: limiter output back to the LNA gates -----------------
alter vemf ac = 0
alter iback ac = 1m
ac dec 10 1meg 100meg
* every node, because the LNA gates are named apart in the flat extracted chain
write reverse.raw
.endc
.end
