settle measurement on a 15 ns RC, steps of 1.0 and -0.4 V
vos os 0 pulse(0 1.8 200n 1n 1n 598n 1u)
vin in 0 pwl(0 0.3 200n 0.3 201n 1.3 1200n 1.3 1201n 0.9)
r1 in out 15k
c1 out 0 1p
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 0.5n 2u
wrdata settle.dat v(out) v(os)
.endc
.end
