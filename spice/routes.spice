* route capacitance of the analog nets between the blocks, estimated from the floorplan

* metal3 at 0.2 um with one neighbour at minimum space, 0.1 fF/um from the kit's extraction rules
* (12 aF/um2 area, 31 aF/um fringe per edge, 38 aF/um to the neighbour)
.subckt routes outp outn vcmfb vocm vsum vss

* ota outputs to the sampler's flip and reset switches and down to the cmfb, 150 um each
xcoutp outp vss cparasitic C=15f
xcoutn outn vss cparasitic C=15f

* cmfb output up to the ota's cm sinks, 40 um
xcvcmfb vcmfb vss cparasitic C=4f

* bias cell to the cmfb and to the sampler's reset switches, 80 um each
xcvocm vocm vss cparasitic C=8f
xcvsum vsum vss cparasitic C=8f

.ends routes
