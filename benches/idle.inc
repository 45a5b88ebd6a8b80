* code 128 with the search idle, from bench sources through the logic's output resistance
vlow low 0 0
vhigh high 0 {vdd}
rcode7 code7 high 1k
rcode6 code6 low 1k
rcode5 code5 low 1k
rcode4 code4 low 1k
rcode3 code3 low 1k
rcode2 code2 low 1k
rcode1 code1 low 1k
rcode0 code0 low 1k
rhalf half low 1k
rckc ckc low 1k
rslow slow low 1k
