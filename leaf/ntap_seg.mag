magic
tech ihp-sg13g2
<< nwell >>
rect 0 0 120 80
<< nsubdiff >>
rect 0 25 120 32
rect 0 48 120 55
rect 0 32 18 48
rect 102 32 120 48
<< nsubdiffcont >>
rect 18 32 102 48
<< metal1 >>
rect 0 0 120 32
rect 0 48 120 80
rect 0 32 18 48
rect 102 32 120 48
<< end >>
