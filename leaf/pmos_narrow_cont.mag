magic
tech ihp-sg13g2
<< pdiff >>
rect 3 118 10 148
rect 26 118 33 148
rect 10 118 26 125
rect 10 141 26 148
rect 33 125 40 140
<< pdiffc >>
rect 10 125 26 141
<< metal1 >>
rect 10 0 30 125
rect 26 125 30 141
rect 10 141 30 146
<< nwell >>
rect 0 0 40 200
<< end >>
