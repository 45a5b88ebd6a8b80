* 27 C, carry into 16 +0.3 steps, into 64 -0.2, mid-scale -0.1, DETP leaks 7 pA and DETN 3 pA
.temp 27
.param carry_16 = 0.3 carry_64 = -0.2 carry_128 = -0.1
.param leak_p = 7p leak_n = 3p rout = 2g
