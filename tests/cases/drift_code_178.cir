* trim code 178 from 19 us, every bit high before
vcode0 CODE0 0 pwl(0 1.2 19u 1.2 19.01u 0)
vcode1 CODE1 0 1.2
vcode2 CODE2 0 pwl(0 1.2 19u 1.2 19.01u 0)
vcode3 CODE3 0 pwl(0 1.2 19u 1.2 19.01u 0)
vcode4 CODE4 0 1.2
vcode5 CODE5 0 1.2
vcode6 CODE6 0 pwl(0 1.2 19u 1.2 19.01u 0)
vcode7 CODE7 0 1.2
