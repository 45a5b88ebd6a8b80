vstep s 0 pwl(0 0 1p 7m)
r1 s detp 1k
c1 detp 0 45p
vground detn 0 0
* edges of 0.1 ps every 3.5 ps, off the 1 ps grid, which the steps must follow
vclock clock 0 pulse(0 1 0 0.1p 0.1p 3.4p 7p)
rclock clock 0 1k
