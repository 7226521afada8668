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
write ac.raw v(limp) v(limn)
destroy all

* ---- reverse transfer: limiter output back to the LNA gates -----------------
alter vemf ac = 0
alter iback ac = 1m
ac dec 10 1meg 100meg
* every node, because the LNA gates are named apart in the flat extracted chain
write reverse.raw
.endc
.end
