vramp detp 0 pwl(0 0 120n 7m)
rload detp 0 1k
vground detn 0 0
