magic
tech ihp-sg13g2
<< pdiff >>
rect 3 118 10 148
rect 26 118 33 148
rect 10 118 26 125
rect 10 141 26 148
rect 33 125 40 140
rect 240 125 247 140
rect 247 118 254 148
rect 270 118 277 148
rect 254 118 270 125
rect 254 141 270 148
<< pdiffc >>
rect 10 125 26 141
rect 254 125 270 141
<< pmos >>
rect 40 125 240 140
<< poly >>
rect 40 107 240 125
rect 40 140 240 156
rect 40 156 132 180
rect 148 156 240 180
rect 132 172 148 180
<< polycont >>
rect 132 156 148 172
<< metal1 >>
rect 10 0 270 16
rect 10 16 26 125
rect 10 141 26 184
rect 10 184 154 200
rect 126 151 154 156
rect 126 156 132 172
rect 148 156 154 172
rect 126 172 154 184
rect 254 16 270 125
rect 254 141 270 146
<< nwell >>
rect 0 0 280 200
<< end >>
