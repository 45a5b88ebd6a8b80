vstep s 0 pwl(0 0 1p 3.5m)
r1 s x 1k
c1 x 0 45p
