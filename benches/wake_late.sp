wake_late: full-scale dc input of either sign, power-down released 0.5 ns before a clock edge

.include spice/turret_track.spice

* pd at half swing at 59.75 ns
.param release_start=59.5n plus_copy=3
.include benches/wake_copies.inc

.end
