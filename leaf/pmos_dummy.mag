magic
tech ihp-sg13g2
<< pdiff >>
rect 0 40 12 140
rect 28 40 40 140
rect 12 40 28 48
rect 12 132 28 140
rect 240 40 252 140
rect 268 40 280 140
rect 252 40 268 48
rect 252 132 268 140
<< pdiffc >>
rect 12 48 28 132
rect 252 48 268 132
<< pmos >>
rect 40 40 240 140
<< poly >>
rect 40 22 240 40
rect 40 140 240 156
rect 40 156 132 180
rect 148 156 240 180
rect 132 172 148 180
<< polycont >>
rect 132 156 148 172
<< metal1 >>
rect 12 0 268 16
rect 12 16 28 48
rect 12 132 28 184
rect 12 184 154 200
rect 126 151 154 156
rect 126 156 132 172
rect 148 156 154 172
rect 126 172 154 184
rect 252 16 268 48
rect 252 132 268 137
<< nwell >>
rect 0 0 280 200
<< end >>
