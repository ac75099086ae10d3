magic
tech ihp-sg13g2
timestamp 0
use ptap_seg  bottom_0
timestamp 0
transform 1 0 0 0 1 -60
box 0 0 120 60
use ptap_seg  bottom_1
timestamp 0
transform 1 0 120 0 1 -60
box 0 0 120 60
use ptap_seg  top_0
timestamp 0
transform 1 0 0 0 1 120
box 0 0 120 60
use ptap_seg  top_1
timestamp 0
transform 1 0 120 0 1 120
box 0 0 120 60
use ptap_seg  left_0
timestamp 0
transform 0 1 -60 -1 0 120
box 0 0 120 60
use ptap_seg  right_0
timestamp 0
transform 0 1 240 -1 0 120
box 0 0 120 60
use ptap_corner  lower_left
timestamp 0
transform 1 0 -60 0 1 -60
box 0 0 60 60
use ptap_corner  lower_right
timestamp 0
transform -1 0 300 0 1 -60
box 0 0 60 60
use ptap_corner  upper_left
timestamp 0
transform 1 0 -60 0 -1 180
box 0 0 60 60
use ptap_corner  upper_right
timestamp 0
transform -1 0 300 0 -1 180
box 0 0 60 60
<< end >>
