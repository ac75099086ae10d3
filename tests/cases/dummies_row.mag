magic
tech ihp-sg13g2
timestamp 0
use nmos_cont  cont_0 ../../leaf
timestamp 0
transform 1 0 320 0 1 0
box 0 0 40 140
use nmos_dummy  dummy_left ../../leaf
timestamp 0
transform 1 0 0 0 1 0
box 0 0 280 200
use nmos_unit  unit_0 ../../leaf
timestamp 0
transform 1 0 360 0 1 0
box 0 22 200 200
use nmos_dummy  dummy_right
timestamp 0
transform 1 0 640 0 1 0
box 0 0 280 200
use nmos_cont  cont_1
timestamp 0
transform 1 0 560 0 1 0
box 0 0 40 140
<< end >>
