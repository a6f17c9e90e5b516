magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
use unit  D_sinks_0
timestamp 0
transform 1 0 0 0 1 0
box -150 -900 150 900
use unit  Mskp_1
timestamp 0
transform 1 0 400 0 1 0
box -150 -900 150 900
use unit  Mskn_1
timestamp 0
transform 1 0 800 0 1 0
box -150 -900 150 900
use unit  Mskp_2
timestamp 0
transform 1 0 1200 0 1 0
box -150 -900 150 900
use unit  Mcmp_1
timestamp 0
transform 1 0 1600 0 1 0
box -150 -900 150 900
use unit  Mcmn_1
timestamp 0
transform 1 0 2000 0 1 0
box -150 -900 150 900
use unit  Mskn_2
timestamp 0
transform 1 0 2400 0 1 0
box -150 -900 150 900
use unit  Mskp_3
timestamp 0
transform 1 0 2800 0 1 0
box -150 -900 150 900
use unit  Mskn_3
timestamp 0
transform 1 0 3200 0 1 0
box -150 -900 150 900
use unit  D_sinks_9
timestamp 0
transform 1 0 3600 0 1 0
box -150 -900 150 900
<< end >>
