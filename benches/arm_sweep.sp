whole circuit: one pair of 1.3 V pulses for the arm-window sweep
.include cells/pdh.spice
.include cells/ullpeak.spice
.include benches/pdd_ctrl.inc
* the second pulse comes spacing after the first, on a flat baseline; make arm-sweep sets
* both and reads the run with measure.pair

.param tpeak=500n
.param spacing=1.5u
.param baseline=0.2
.func shaper(t0, a) {a*(time > t0 ? pow((time-t0)/tpeak, 4)*exp(4*(1-(time-t0)/tpeak)) : 0)}

vdd vdd 0 {vdd}
vsup bsup 0 {vdd}
ibias bsup ibias 10u

bsrc src 0 v = {baseline} + shaper(1.5u, 1.1) + shaper({1.5u+spacing}, 1.1)
rsrc src vin 2k
vth thsrc 0 0.25
rth thsrc vth 1k

xclk clk pdd_clock
vrst rst_n 0 pwl(0 0 100n 0 101n {vdd})
bread read 0 v = {vdd} * pdd_train(1u, 200n, 1u)
breset reset 0 v = {vdd} * pdd_train(1.6u, 100n, 1u)
vtsel tsel 0 0
vfw force_write 0 0
vfr force_read 0 0

xdut vdd 0 vin vth ibias out pk0 pk1 wi0 wg0 rs0 os0 wi1 wg1 rs1 os1 ullpeak
xctrl vdd clk rst_n read reset tsel force_write force_read pk0 pk1 wi0 wi1 wg0 wg1 rs0 rs1
+ os0 os1 pk_fnd addr valid pdd_ctrl_bridge
cadc out 0 3p

.save v(src) v(out) v(os0) v(os1) v(wg0) v(wg1) v(rs0) v(rs1) v(pk_fnd)
* ends with the second read's sample, 440 ns after its os edge at 4.05 us
.tran 0.5n 4.5u 0 4n
.control
* XSPICE cuts trtol to 1 in any deck with A devices; 7 is the default of the analog benches
set xtrtol=7
run
let os = v(os0) + v(os1)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata arm_sweep.dat v(src) v(out) os v(wg0) v(wg1) v(rs0) v(rs1) v(pk_fnd)
.endc
.end
