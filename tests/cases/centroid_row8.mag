magic
tech ihp-sg13g2
magscale 1 10
timestamp 0
<< metal1 >>
rect 120 -800 280 200
rect 2520 1200 2680 2800
rect 1260 1900 1540 2100
rect 3320 -1600 3480 200
rect 5720 1200 5880 2800
rect 4460 1900 4740 2100
rect 6520 -1600 6680 200
rect 8920 1200 9080 2800
rect 7660 1900 7940 2100
rect 9720 -800 9880 200
rect 12120 1200 12280 2800
rect 10860 1900 11140 2100
rect 12920 -1600 13080 200
rect 15320 1200 15480 2800
rect 14060 1900 14340 2100
rect 16120 -800 16280 200
rect 18520 1200 18680 2800
rect 17260 1900 17540 2100
rect 19320 -800 19480 200
rect 21720 1200 21880 2800
rect 20460 1900 20740 2100
rect 22520 -1600 22680 200
rect 24920 1200 25080 2800
rect 23660 1900 23940 2100
<< metal2 >>
rect 0 -1200 25200 -800
rect 0 -2000 25200 -1600
rect 0 2000 25200 2400
rect 0 2800 25200 3200
use nmos_cont  drain_0 ../../leaf
transform 1 0 0 0 1 0
box 0 0 400 1400
use nmos_unit  unit_0 ../../leaf
transform 1 0 400 0 1 0
box 0 220 2000 2000
use nmos_cont  source_0
transform 1 0 2400 0 1 0
box 0 0 400 1400
use strap  drain_strap_0 ../../leaf
transform 1 0 0 0 1 -1200
box 0 0 400 400
use strap  gate_strap_0
transform 1 0 1200 0 1 2000
box 0 0 400 400
use strap  source_strap_0
transform 1 0 2400 0 1 2800
box 0 0 400 400
use nmos_cont  drain_1
transform 1 0 3200 0 1 0
box 0 0 400 1400
use nmos_unit  unit_1
transform 1 0 3600 0 1 0
box 0 220 2000 2000
use nmos_cont  source_1
transform 1 0 5600 0 1 0
box 0 0 400 1400
use strap  drain_strap_1
transform 1 0 3200 0 1 -2000
box 0 0 400 400
use strap  gate_strap_1
transform 1 0 4400 0 1 2000
box 0 0 400 400
use strap  source_strap_1
transform 1 0 5600 0 1 2800
box 0 0 400 400
use nmos_cont  drain_2
transform 1 0 6400 0 1 0
box 0 0 400 1400
use nmos_unit  unit_2
transform 1 0 6800 0 1 0
box 0 220 2000 2000
use nmos_cont  source_2
transform 1 0 8800 0 1 0
box 0 0 400 1400
use strap  drain_strap_2
transform 1 0 6400 0 1 -2000
box 0 0 400 400
use strap  gate_strap_2
transform 1 0 7600 0 1 2000
box 0 0 400 400
use strap  source_strap_2
transform 1 0 8800 0 1 2800
box 0 0 400 400
use nmos_cont  drain_3
transform 1 0 9600 0 1 0
box 0 0 400 1400
use nmos_unit  unit_3
transform 1 0 10000 0 1 0
box 0 220 2000 2000
use nmos_cont  source_3
transform 1 0 12000 0 1 0
box 0 0 400 1400
use strap  drain_strap_3
transform 1 0 9600 0 1 -1200
box 0 0 400 400
use strap  gate_strap_3
transform 1 0 10800 0 1 2000
box 0 0 400 400
use strap  source_strap_3
transform 1 0 12000 0 1 2800
box 0 0 400 400
use nmos_cont  drain_4
transform 1 0 12800 0 1 0
box 0 0 400 1400
use nmos_unit  unit_4
transform 1 0 13200 0 1 0
box 0 220 2000 2000
use nmos_cont  source_4
transform 1 0 15200 0 1 0
box 0 0 400 1400
use strap  drain_strap_4
transform 1 0 12800 0 1 -2000
box 0 0 400 400
use strap  gate_strap_4
transform 1 0 14000 0 1 2000
box 0 0 400 400
use strap  source_strap_4
transform 1 0 15200 0 1 2800
box 0 0 400 400
use nmos_cont  drain_5
transform 1 0 16000 0 1 0
box 0 0 400 1400
use nmos_unit  unit_5
transform 1 0 16400 0 1 0
box 0 220 2000 2000
use nmos_cont  source_5
transform 1 0 18400 0 1 0
box 0 0 400 1400
use strap  drain_strap_5
transform 1 0 16000 0 1 -1200
box 0 0 400 400
use strap  gate_strap_5
transform 1 0 17200 0 1 2000
box 0 0 400 400
use strap  source_strap_5
transform 1 0 18400 0 1 2800
box 0 0 400 400
use nmos_cont  drain_6
transform 1 0 19200 0 1 0
box 0 0 400 1400
use nmos_unit  unit_6
transform 1 0 19600 0 1 0
box 0 220 2000 2000
use nmos_cont  source_6
transform 1 0 21600 0 1 0
box 0 0 400 1400
use strap  drain_strap_6
transform 1 0 19200 0 1 -1200
box 0 0 400 400
use strap  gate_strap_6
transform 1 0 20400 0 1 2000
box 0 0 400 400
use strap  source_strap_6
transform 1 0 21600 0 1 2800
box 0 0 400 400
use nmos_cont  drain_7
transform 1 0 22400 0 1 0
box 0 0 400 1400
use nmos_unit  unit_7
transform 1 0 22800 0 1 0
box 0 220 2000 2000
use nmos_cont  source_7
transform 1 0 24800 0 1 0
box 0 0 400 1400
use strap  drain_strap_7
transform 1 0 22400 0 1 -2000
box 0 0 400 400
use strap  gate_strap_7
transform 1 0 23600 0 1 2000
box 0 0 400 400
use strap  source_strap_7
transform 1 0 24800 0 1 2800
box 0 0 400 400
<< labels >>
rlabel metal2 0 -1200 400 -800 0 DA
port 1 nsew
rlabel metal2 0 -2000 400 -1600 0 DB
port 2 nsew
rlabel metal2 0 2000 400 2400 0 G
port 3 nsew
rlabel metal2 0 2800 400 3200 0 S
port 4 nsew
<< end >>
