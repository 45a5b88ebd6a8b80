* 85 C, carry into 16 +0.2 steps, into 64 -0.3, mid-scale +0.1, DETP leaks 3 pA and DETN 7 pA
.temp 85
.param carry_16 = 0.2 carry_64 = -0.3 carry_128 = 0.1
.param leak_p = 3p leak_n = 7p rout = 2g
