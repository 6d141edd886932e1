wrdata format sample with a divided PWL source and a logic pulse
* generator of wrdata_sample.dat: run "ngspice -b wrdata_sample.sp" here and rename sample.dat
vsrc src 0 pwl(0 0.1 100n 0.1 300n 0.9 500n 0.4)
rs src out 2k
rl out 0 2k
vos os 0 pulse(0 1.8 250n 1n 1n 100n 1u)
ros os 0 1k
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 50n 500n
wrdata sample.dat v(src) v(out) os
.endc
.end
