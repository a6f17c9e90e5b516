wake_mid: full-scale dc input of either sign, power-down released in mid-period

.include spice/turret_track.spice

* pd at half swing at 40.25 ns
.param release_start=40n plus_copy=2
.include benches/wake_copies.inc

.end
