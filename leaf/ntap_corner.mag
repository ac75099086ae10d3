magic
tech ihp-sg13g2
<< nwell >>
rect 0 0 80 80
<< nsubdiff >>
rect 25 25 32 55
rect 48 25 80 55
rect 32 25 48 32
rect 32 48 48 55
rect 25 55 55 80
<< nsubdiffcont >>
rect 32 32 48 48
<< metal1 >>
rect 0 0 80 32
rect 0 48 80 80
rect 0 32 32 48
rect 48 32 80 48
<< end >>
