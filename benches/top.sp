whole circuit: two cells, bias tree and pdd_ctrl through d_cosim
.include cells/pdh.spice
.include cells/ullpeak.spice
.include benches/pdd_ctrl.inc
* arming on a quiet baseline, a 1.3 V pulse followed by 3 us of baseline, a DAQ stall that
* fills both cells so the 0.8 V pulse at 13.5 us is lost, and a release landing 100 ns
* before the 0.3 V peak at 15.7 us while the other cell captures it

.param tpeak=500n
* shift of the last pulse against the release at 15.6 us, swept by hand
.param release=0
.func shaper(t0, a) {a*(time > t0 ? pow((time-t0)/tpeak, 4)*exp(4*(1-(time-t0)/tpeak)) : 0)}

vdd vdd 0 {vdd}
vsup bsup 0 {vdd}
ibias bsup ibias 10u

* shaper pulses through the multiplexer's 2 kOhm, peaks at 2.5 4.5 8.5 10.5 12 13.5 15.7 us
bsrc src 0 v = 0.2 + shaper(2u, 0.6) + shaper(4u, 1.1) + shaper(8u, 0.1) + shaper(10u, 0.85)
+ + shaper(11.5u, 0.35) + shaper(13u, 0.6) + shaper({15.2u+release}, 0.1)
rsrc src vin 2k
vth thsrc 0 0.25
rth thsrc vth 1k

* 50 MHz clock and reset
xclk clk pdd_clock
vrst rst_n 0 pwl(0 0 100n 0 101n {vdd})
* DAQ on a 1 MHz grid, stalled from 10 to 13.9 us
bread read 0 v = (time > 9.9u && time < 13.9u) ? 0 : {vdd} * pdd_train(1u, 200n, 1u)
breset reset 0 v = (time > 9.9u && time < 13.9u) ? 0 : {vdd} * pdd_train(1.6u, 100n, 1u)
vtsel tsel 0 0
vfw force_write 0 0
vfr force_read 0 0

xdut vdd 0 vin vth ibias out pk0 pk1 wi0 wg0 rs0 os0 wi1 wg1 rs1 os1 ullpeak
xctrl vdd clk rst_n read reset tsel force_write force_read pk0 pk1 wi0 wi1 wg0 wg1 rs0 rs1
+ os0 os1 pk_fnd addr valid pdd_ctrl_bridge
cadc out 0 3p

.save v(src) v(out) v(os0) v(os1) v(wg0) v(wg1) v(rs0) v(rs1) v(pk_fnd) i(vdd)
* ends with the last read's sample, 440 ns after its os edge at 16.05 us
.tran 0.5n 16.5u 0 4n
.control
* XSPICE cuts trtol to 1 in any deck with A devices; 7 is the default of the analog benches
set xtrtol=7
run
meas tran supply avg i(vdd) from=1u to=16.5u
let supply_ua = -supply*1e6
echo "supply_ua = $&supply_ua"
let os = v(os0) + v(os1)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata top.dat v(src) v(out) os v(wg0) v(wg1) v(rs0) v(rs1) v(pk_fnd)
.endc
.end
