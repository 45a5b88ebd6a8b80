vramp x 0 pwl(0 0 120n 7m)
rload x 0 1k
