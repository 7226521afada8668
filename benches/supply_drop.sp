* =============================================================================
* supply_drop.sp   supply drop along the drawn chain at the operating point
* =============================================================================
.include fixture.spice
.options num_threads=1

vsup   vdd 0 {vdd}
bemf   emf 0 v = 0

.control
* KLU solves the resistor mesh in minutes, where the default solver takes over
* a quarter of an hour.
option klu

* Every piece of vdd and vss in the RC extraction is a node of its own, so the
* whole operating point is written and the post takes the worst piece.
op
write supply_drop.raw
.endc
.end
