pairs of pulses 1.5 us apart through the whole circuit
.include cells/pdh.spice
.include cells/ullpeak.spice
.include benches/pdd_ctrl.inc
* 1.3 then 0.3 V, 0.3 then 1.3 V, 1.3 then 1.3 V, and 1.3 then 0.3 V again with the
* first cell's reset at the second cell's arm; the truth is each local maximum of the
* summed source waveform

.param tpeak=500n
* shift of every pulse against the 50 MHz clock, swept by hand over one period
.param phase=0
.func shaper(t0, a) {a*(time > t0 ? pow((time-t0)/tpeak, 4)*exp(4*(1-(time-t0)/tpeak)) : 0)}

vdd vdd 0 {vdd}
vsup bsup 0 {vdd}
ibias bsup ibias 10u

bsrc src 0 v = 0.2 + shaper({1.5u+phase}, 1.1) + shaper({3u+phase}, 0.1) + shaper({6.5u+phase}, 0.1)
+ + shaper({8u+phase}, 1.1) + shaper({11.5u+phase}, 1.1) + shaper({13u+phase}, 1.1)
+ + shaper({16.1u+phase}, 1.1) + shaper({17.6u+phase}, 0.1)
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
* ends with the last read's sample, 440 ns after its os edge at 19.05 us
.tran 0.5n 19.5u 0 4n
.control
* XSPICE cuts trtol to 1 in any deck with A devices; 7 is the default of the analog benches
set xtrtol=7
run
let os = v(os0) + v(os1)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata pair.dat v(src) v(out) os v(wg0) v(wg1) v(rs0) v(rs1) v(pk_fnd)
.endc
.end
