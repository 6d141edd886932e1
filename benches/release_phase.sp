whole circuit: a pile-up, then an unpiled pulse as the DAQ releases the held cell
.include cells/pdh.spice
.include cells/ullpeak.spice
.include benches/pdd_ctrl.inc
* A 1.0 V pulse peaking at 1.2 us, a 1.3 V pulse pile after it (piled with it), and a
* third pulse of height amp, spacing after the second. The DAQ reads on a 1 MHz grid
* ticking phase before the first peak and resets 600 ns after each tick, so the grid
* sets when the cell that holds the first peak is released ahead of the third pulse.

.param tpeak=500n
.param amp=1.3 phase=100n pile=0.6u spacing=1.5u
.func shaper(t0, a) {a*(time > t0 ? pow((time-t0)/tpeak, 4)*exp(4*(1-(time-t0)/tpeak)) : 0)}

vdd vdd 0 {vdd}
vsup bsup 0 {vdd}
ibias bsup ibias 10u

bsrc src 0 v = 0.2 + shaper(0.7u, 0.8) + shaper({0.7u+pile}, 1.1) + shaper({0.7u+pile+spacing}, {amp-0.2})
rsrc src vin 2k
vth thsrc 0 0.25
rth thsrc vth 1k

xclk clk pdd_clock
vrst rst_n 0 pwl(0 0 100n 0 101n {vdd})
bread read 0 v = {vdd} * pdd_train({1.2u-phase}, 200n, 1u)
breset reset 0 v = {vdd} * pdd_train({1.8u-phase}, 100n, 1u)
vtsel tsel 0 0
vfw force_write 0 0
vfr force_read 0 0

xdut vdd 0 vin vth ibias out pk0 pk1 wi0 wg0 rs0 os0 wi1 wg1 rs1 os1 ullpeak
xctrl vdd clk rst_n read reset tsel force_write force_read pk0 pk1 wi0 wi1 wg0 wg1 rs0 rs1
+ os0 os1 pk_fnd addr valid pdd_ctrl_bridge
cadc out 0 3p

.save v(src) v(out) v(os0) v(os1) v(wg0) v(wg1) v(rs0) v(rs1) v(pk_fnd) v(vth) v(pk0) v(pk1)
* ends 0.15 us after the sample of the latest read in make release-sweep (4.41 us)
.tran 0.5n 5u 0 4n
.control
set xtrtol=7
run
let os = v(os0) + v(os1)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata release_phase.dat v(src) v(out) os v(wg0) v(wg1) v(rs0) v(rs1) v(pk_fnd) v(vth) v(pk0) v(pk1)
.endc
.end
