magic
tech ihp-sg13g2
<< psubdiff >>
rect 0 15 120 22
rect 0 38 120 45
rect 0 22 18 38
rect 102 22 120 38
<< psubdiffcont >>
rect 18 22 102 38
<< metal1 >>
rect 0 0 120 22
rect 0 38 120 60
rect 0 22 18 38
rect 102 22 120 38
<< end >>
