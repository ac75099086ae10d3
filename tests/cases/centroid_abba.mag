magic
tech ihp-sg13g2
timestamp 0
<< metal1 >>
rect 12 -80 28 0
rect 972 -80 988 0
rect 492 -160 508 0
rect -308 -240 -292 0
rect 1292 -240 1308 0
rect -320 -280 1320 -240
<< metal2 >>
rect 0 -120 1000 -80
rect 400 -200 600 -160
rect 240 -40 760 0
rect 120 200 880 240
use nmos_cont  cont_0 ../../leaf
timestamp 0
transform 1 0 0 0 1 0
box 0 0 40 140
use nmos_cont  cont_1
timestamp 0
transform 1 0 240 0 1 0
box 0 0 40 140
use nmos_cont  cont_2
timestamp 0
transform 1 0 480 0 1 0
box 0 0 40 140
use nmos_cont  cont_3
timestamp 0
transform 1 0 720 0 1 0
box 0 0 40 140
use nmos_cont  cont_4
timestamp 0
transform -1 0 1000 0 1 0
box 0 0 40 140
use nmos_unit  unit_0 ../../leaf
timestamp 0
transform 1 0 40 0 1 0
box 0 22 200 200
use nmos_unit  unit_1
timestamp 0
transform -1 0 480 0 1 0
box 0 22 200 200
use nmos_unit  unit_2
timestamp 0
transform -1 0 720 0 1 0
box 0 22 200 200
use nmos_unit  unit_3
timestamp 0
transform 1 0 760 0 1 0
box 0 22 200 200
use nmos_dummy  dummy_0 ../../leaf
timestamp 0
transform 1 0 -320 0 1 0
box 0 0 280 200
use nmos_dummy  dummy_1
timestamp 0
transform 1 0 1040 0 1 0
box 0 0 280 200
use strap  strap_0 ../../leaf
timestamp 0
transform 1 0 0 0 1 -120
box 0 0 40 40
use strap  strap_1
timestamp 0
transform 1 0 960 0 1 -120
box 0 0 40 40
use strap  strap_2
timestamp 0
transform 1 0 480 0 1 -200
box 0 0 40 40
use strap  strap_3
timestamp 0
transform 1 0 240 0 1 -40
box 0 0 40 40
use strap  strap_4
timestamp 0
transform 1 0 720 0 1 -40
box 0 0 40 40
use strap  strap_5
timestamp 0
transform 1 0 120 0 1 200
box 0 0 40 40
use strap  strap_6
timestamp 0
transform 1 0 360 0 1 200
box 0 0 40 40
use strap  strap_7
timestamp 0
transform 1 0 600 0 1 200
box 0 0 40 40
use strap  strap_8
timestamp 0
transform 1 0 840 0 1 200
box 0 0 40 40
<< labels >>
rlabel metal2 0 -120 40 -80 0 DA
port 1 nsew
flabel metal2 s 480 -200 520 -160 0 FreeSans 80 0 0 0 DB
port 2 nsew
rlabel metal2 240 -40 280 0 0 S
port 3 nsew
rlabel metal2 120 200 160 240 0 G
port 4 nsew
rlabel metal1 -320 -280 -200 -240 0 VSS
port 5 nsew
<< end >>
