arm-window edge cases through the whole circuit
.include cells/pdh.spice
.include cells/ullpeak.spice
.include benches/pdd_ctrl.inc
* two 1.3 V pulses 1.3 us apart; a 0.3 V pulse 1.3 us after a 1.3 V one; two 1.3 V
* pulses 1.5 us apart on a baseline raised from 0.2 to 0.22 V, then a 20 mV wiggle that
* stays 10 mV below vth and must not be read. The truth is each local maximum of the summed
* source waveform.

.param tpeak=500n
.func shaper(t0, a) {a*(time > t0 ? pow((time-t0)/tpeak, 4)*exp(4*(1-(time-t0)/tpeak)) : 0)}
.func ramp(t0, a) {a*max(0, min(1, (time-t0)/1u))}

vdd vdd 0 {vdd}
vsup bsup 0 {vdd}
ibias bsup ibias 10u

* cases whole read periods apart, each after the last one's tail has decayed
bsrc src 0 v = 0.2 + shaper(1.5u, 1.1) + shaper(2.8u, 1.1)
+ + shaper(5.5u, 1.1) + shaper(6.8u, 0.1)
+ + ramp(8.5u, 0.02) + shaper(11u, 1.1) + shaper(12.5u, 1.1) + shaper(15.5u, 0.02)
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
* ends where a read of the wiggle would be sampled, 440 ns after the os edge at 16.05 us
.tran 0.5n 16.5u 0 4n
.control
* XSPICE cuts trtol to 1 in any deck with A devices; 7 is the default of the analog benches
set xtrtol=7
run
let os = v(os0) + v(os1)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata pair_margin.dat v(src) v(out) os v(wg0) v(wg1) v(rs0) v(rs1) v(pk_fnd)
.endc
.end
