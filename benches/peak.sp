peak capture of one cell at five amplitudes
* empty, armed, turned to READ, held 2 us and read, in the controller's order
.include cells/pdh.spice
.include cells/bias.spice

.param tpeak=500n
.func shaper(t0, a) {a*(time > t0 ? pow((time-t0)/tpeak, 4)*exp(4*(1-(time-t0)/tpeak)) : 0)}
* case timing
* A case takes 300 ns of arming, the pulse, 2.7 us to the end of its read and 1.5 us more of
* reset. Keep that reset: the OTA recovers slowly from READ, and at ff_hot a 300 ns reset reads
* the next pulse up to 0.28 mV high. The operating point is the settled reset, so the first
* case arms at 100 ns.
.param spacing={tpeak+4.5u}
.param s0=400n
.param s1={s0+spacing}
.param s2={s1+spacing}
.param s3={s2+spacing}
.param s4={s3+spacing}

vdd vdd 0 {vdd}
vsup bsup 0 {vdd}
ibias bsup ibias 10u
xbias vdd 0 ibias ota0 ota1 tail0 tail1 ref0 ref1 bias
* the other cell's share of the bias tree
rota1 vdd ota1 100k
rtail1 vdd tail1 200k
rref1 vdd ref1 2meg

* shaper pulses on a 0.2 V baseline, CR-RC^4, through the multiplexer's 2 kOhm
bsrc src 0 v = 0.2 + shaper({s0}, 0.1) + shaper({s1}, 0.35) + shaper({s2}, 0.6) + shaper({s3}, 0.85)
+ + shaper({s4}, 1.1)
rsrc src vin 2k
vth vthsrc 0 0.25
rvth vthsrc vth 1k

* controller phases
vrs rs 0 pwl(0 {vdd}
+ {s0-260n} {vdd} {s0-260n+1n} 0 {s0+tpeak+2.6u} 0 {s0+tpeak+2.6u+1n} {vdd}
+ {s1-260n} {vdd} {s1-260n+1n} 0 {s1+tpeak+2.6u} 0 {s1+tpeak+2.6u+1n} {vdd}
+ {s2-260n} {vdd} {s2-260n+1n} 0 {s2+tpeak+2.6u} 0 {s2+tpeak+2.6u+1n} {vdd}
+ {s3-260n} {vdd} {s3-260n+1n} 0 {s3+tpeak+2.6u} 0 {s3+tpeak+2.6u+1n} {vdd}
+ {s4-260n} {vdd} {s4-260n+1n} 0 {s4+tpeak+2.6u} 0 {s4+tpeak+2.6u+1n} {vdd})
vwg wg 0 pwl(0 0
+ {s0-300n} 0 {s0-300n+1n} {vdd} {s0+tpeak+100n} {vdd} {s0+tpeak+100n+1n} 0
+ {s1-300n} 0 {s1-300n+1n} {vdd} {s1+tpeak+100n} {vdd} {s1+tpeak+100n+1n} 0
+ {s2-300n} 0 {s2-300n+1n} {vdd} {s2+tpeak+100n} {vdd} {s2+tpeak+100n+1n} 0
+ {s3-300n} 0 {s3-300n+1n} {vdd} {s3+tpeak+100n} {vdd} {s3+tpeak+100n+1n} 0
+ {s4-300n} 0 {s4-300n+1n} {vdd} {s4+tpeak+100n} {vdd} {s4+tpeak+100n+1n} 0)
vwi wi 0 pwl(0 {vdd}
+ {s0+tpeak+120n} {vdd} {s0+tpeak+120n+1n} 0 {s0+tpeak+2.7u} 0 {s0+tpeak+2.7u+1n} {vdd}
+ {s1+tpeak+120n} {vdd} {s1+tpeak+120n+1n} 0 {s1+tpeak+2.7u} 0 {s1+tpeak+2.7u+1n} {vdd}
+ {s2+tpeak+120n} {vdd} {s2+tpeak+120n+1n} 0 {s2+tpeak+2.7u} 0 {s2+tpeak+2.7u+1n} {vdd}
+ {s3+tpeak+120n} {vdd} {s3+tpeak+120n+1n} 0 {s3+tpeak+2.7u} 0 {s3+tpeak+2.7u+1n} {vdd}
+ {s4+tpeak+120n} {vdd} {s4+tpeak+120n+1n} 0 {s4+tpeak+2.7u} 0 {s4+tpeak+2.7u+1n} {vdd})
vos os 0 pwl(0 0
+ {s0+tpeak+2u} 0 {s0+tpeak+2u+1n} {vdd} {s0+tpeak+2.6u} {vdd} {s0+tpeak+2.6u+1n} 0
+ {s1+tpeak+2u} 0 {s1+tpeak+2u+1n} {vdd} {s1+tpeak+2.6u} {vdd} {s1+tpeak+2.6u+1n} 0
+ {s2+tpeak+2u} 0 {s2+tpeak+2u+1n} {vdd} {s2+tpeak+2.6u} {vdd} {s2+tpeak+2.6u+1n} 0
+ {s3+tpeak+2u} 0 {s3+tpeak+2u+1n} {vdd} {s3+tpeak+2.6u} {vdd} {s3+tpeak+2.6u+1n} 0
+ {s4+tpeak+2u} 0 {s4+tpeak+2u+1n} {vdd} {s4+tpeak+2.6u} {vdd} {s4+tpeak+2.6u+1n} 0)

* step grid for the capture
* ngspice keeps one tmax for a whole run. The capture needs steps of about 2 ns from half a
* peaking time before each peak to the end of WRITE, or the error moves by tens of uV, so a 0 V
* pulse train puts a breakpoint every 6 ns there. The hold, the read and the reset take steps
* of up to 50 ns.
.param grid=6n
.param gridcount={ceil((0.5*tpeak+100n)/(4*grid))}
vgrid0 grid0 0 pulse(0 0 {s0+tpeak+100n-4*grid*gridcount} {grid} {grid} {grid} {4*grid} {gridcount})
vgrid1 grid1 0 pulse(0 0 {s1+tpeak+100n-4*grid*gridcount} {grid} {grid} {grid} {4*grid} {gridcount})
vgrid2 grid2 0 pulse(0 0 {s2+tpeak+100n-4*grid*gridcount} {grid} {grid} {grid} {4*grid} {gridcount})
vgrid3 grid3 0 pulse(0 0 {s3+tpeak+100n-4*grid*gridcount} {grid} {grid} {grid} {4*grid} {gridcount})
vgrid4 grid4 0 pulse(0 0 {s4+tpeak+100n-4*grid*gridcount} {grid} {grid} {grid} {4*grid} {gridcount})

xdut vdd 0 vin vth out pk wi wg rs os ota0 tail0 ref0 pdh
* the adc
cadc out 0 3p
cwvin vin 0 30f

* the run ends 10 ns after the last read's sample
.save v(src) v(pk) v(out) v(os)
.tran 1n {s4+tpeak+2.45u} 0 50n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata peak.dat v(src) v(pk) v(out) v(os)
.endc
.end
