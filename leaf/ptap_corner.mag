magic
tech ihp-sg13g2
<< psubdiff >>
rect 15 15 22 45
rect 38 15 60 45
rect 22 15 38 22
rect 22 38 38 45
rect 15 45 45 60
<< psubdiffcont >>
rect 22 22 38 38
<< metal1 >>
rect 0 0 60 22
rect 0 38 60 60
rect 0 22 22 38
rect 38 22 60 38
<< end >>
