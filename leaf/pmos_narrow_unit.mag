magic
tech ihp-sg13g2
<< pmos >>
rect 0 125 200 140
<< poly >>
rect 0 107 200 125
rect 0 140 200 156
rect 0 156 92 180
rect 108 156 200 180
rect 92 172 108 180
<< polycont >>
rect 92 156 108 172
<< metal1 >>
rect 86 151 114 156
rect 86 156 92 172
rect 108 156 114 172
rect 86 172 114 200
<< nwell >>
rect 0 0 200 200
<< end >>
