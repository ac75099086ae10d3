magic
tech ihp-sg13g2
<< pdiff >>
rect 0 40 12 140
rect 28 40 40 140
rect 12 40 28 48
rect 12 132 28 140
<< pdiffc >>
rect 12 48 28 132
<< metal1 >>
rect 12 0 28 48
rect 12 132 28 137
<< nwell >>
rect 0 0 40 200
<< end >>
