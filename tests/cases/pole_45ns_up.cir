vstep s 0 pwl(0 0 1p 7m)
r1 s detp 1k
c1 detp 0 45p
vground detn 0 0
