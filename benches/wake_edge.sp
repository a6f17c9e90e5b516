wake_edge: full-scale dc input of either sign, power-down released 0.2 ns before a clock edge

.include spice/turret_track.spice

* pd at half swing at 100.05 ns
.param release_start=99.8n plus_copy=4
.include benches/wake_copies.inc

.end
