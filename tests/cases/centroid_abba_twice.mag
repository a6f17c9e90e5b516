magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
use dummy  D_r0_0
timestamp 0
transform 1 0 0 0 1 0
box -150 -900 150 900
use unit  Minp_r0_1
timestamp 0
transform 1 0 400 0 1 0
box -150 -900 150 900
use unit  Minn_r0_2
timestamp 0
transform 1 0 800 0 1 0
box -150 -900 150 900
use unit  Minn_r0_3
timestamp 0
transform 1 0 1200 0 1 0
box -150 -900 150 900
use unit  Minp_r0_4
timestamp 0
transform 1 0 1600 0 1 0
box -150 -900 150 900
use dummy  D_r0_5
timestamp 0
transform 1 0 2000 0 1 0
box -150 -900 150 900
use dummy  D_r1_0
timestamp 0
transform 1 0 0 0 1 2000
box -150 -900 150 900
use unit  Minp_r1_1
timestamp 0
transform 1 0 400 0 1 2000
box -150 -900 150 900
use unit  Minn_r1_2
timestamp 0
transform 1 0 800 0 1 2000
box -150 -900 150 900
use unit  Minn_r1_3
timestamp 0
transform 1 0 1200 0 1 2000
box -150 -900 150 900
use unit  Minp_r1_4
timestamp 0
transform 1 0 1600 0 1 2000
box -150 -900 150 900
use dummy  D_r1_5
timestamp 0
transform 1 0 2000 0 1 2000
box -150 -900 150 900
<< end >>
