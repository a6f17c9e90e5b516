wake: full-scale dc input of either sign, power-down released 1 ns after a clock edge

.include spice/turret_track.spice

* pd at half swing at 21.25 ns
.param release_start=21n plus_copy=1
.include benches/wake_copies.inc

.end
