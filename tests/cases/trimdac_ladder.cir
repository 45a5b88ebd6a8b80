* ideal trimdac of ITRIM / 73 units read across 1 Mohm, steps planted at the carries into 16, 64 and 128, output resistance rout on DETP at full code
.subckt trimdac VDD VSS ITRIM HALF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 DETP DETN
rreference ITRIM VSS 1meg
bcode code VSS v = (v(CODE0, VSS) + 2 * v(CODE1, VSS) + 4 * v(CODE2, VSS) + 8 * v(CODE3, VSS) + 16 * v(CODE4, VSS) + 32 * v(CODE5, VSS) + 64 * v(CODE6, VSS) + 128 * v(CODE7, VSS)) / v(VDD, VSS)
bsteps steps VSS v = v(code, VSS) + {carry_16} * u(v(code, VSS) - 15.5) + {carry_64} * u(v(code, VSS) - 63.5) + {carry_128} * u(v(code, VSS) - 127.5)
bunit unit VSS v = v(ITRIM, VSS) / 1meg / 73
* the planted steps add up to zero, so full code is 255 units
bp DETP VSS i = v(unit, VSS) * v(steps, VSS) + {leak_p} + v(code, VSS) / 255 * v(DETP, VSS) / {rout}
bn DETN VSS i = v(unit, VSS) * (255 - v(steps, VSS) + v(HALF, VSS) / v(VDD, VSS)) + {leak_n}
bhalf VDD VSS i = v(unit, VSS) * (1 - v(HALF, VSS) / v(VDD, VSS))
.ends
