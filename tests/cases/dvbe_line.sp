* Stand-in for npn_1to8 for the dvbe bench's fit. VBE(1) - VBE(8) is
* 25 mV + 200 uV/K (T - 27 C) + 2 uV/K^2 (T - 27 C)^2, whatever the current.
* Over the points -20 to 80 C, one degree apart, the least-squares slope of the
* square term is its slope at the mean, 30 C, so 2 x 2 uV/K^2 x 3 K = 12 uV/K.
* The fit must then give 212 uV/K, slope_ratio = 212 uV/K / ((k/q) ln 8)
* = 212 / 179.1924 = 1.18309, and 25 mV at 27 C. A point counted twice or
* left out moves the slope by about 3e-4 of itself.
.subckt npn_1to8 C1 B1 E1 C8 B8 E8 VSS
bline C1 E1 v = 0.625 + 200u*(temper - 27) + 2u*(temper - 27)*(temper - 27)
bflat C8 E8 v = 0.6
.ends npn_1to8
