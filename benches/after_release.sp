unpiled pulse after a pile-up, with the held cell released just before it, through the whole circuit
.include cells/pdh.spice
.include cells/ullpeak.spice
.include benches/pdd_ctrl.inc
* Each case is a 1.0 V pulse, a 1.3 V pulse 0.6 us later (piled with it), and an unpiled
* pulse 1.5 or 1.6 us after the second. The cell that takes the first peak holds it until
* the DAQ resets it 0.4 to 0.6 us before the third peak. Each case has its own 1 MHz read
* grid, given by its first tick against the first peak; the DAQ reads at every tick and
* resets 600 ns later.
*   first peak  third pulse  spacing  first tick
*   1.0 us      1.3 V        1.5 us   -0.10 us
*   5.4 us      1.3 V        1.5 us   +0.05 us
*   9.95 us     0.3 V        1.5 us   +0.02 us
*   14.5 us     0.3 V        1.5 us   +0.05 us
*   19.05 us    0.9 V        1.5 us   -0.10 us
*   23.45 us    1.3 V        1.6 us   -0.10 us
* Each case starts once the last one's third pulse has been read and its cell released.
* The truth is each local maximum of the summed source waveform.

.param tpeak=500n
.func shaper(t0, a) {a*(time > t0 ? pow((time-t0)/tpeak, 4)*exp(4*(1-(time-t0)/tpeak)) : 0)}
.func pile(peak, spacing, a) {shaper(peak-tpeak, 0.8) + shaper(peak+0.6u-tpeak, 1.1)
+ + shaper(peak+0.6u+spacing-tpeak, a)}
* a case's read and reset grid from its first tick, within its span of the run
.func grid(from, to, tick) {(time >= from && time < to) * pdd_train(tick, 200n, 1u)}
.func grid_reset(from, to, tick) {(time >= from && time < to) * pdd_train(tick+600n, 100n, 1u)}

vdd vdd 0 {vdd}
vsup bsup 0 {vdd}
ibias bsup ibias 10u

bsrc src 0 v = 0.2 + pile(1u, 1.5u, 1.1) + pile(5.4u, 1.5u, 1.1) + pile(9.95u, 1.5u, 0.1)
+ + pile(14.5u, 1.5u, 0.1) + pile(19.05u, 1.5u, 0.7) + pile(23.45u, 1.6u, 1.1)
rsrc src vin 2k
vth thsrc 0 0.25
rth thsrc vth 1k

xclk clk pdd_clock
vrst rst_n 0 pwl(0 0 100n 0 101n {vdd})
bread read 0 v = {vdd} * (grid(0, 4.7u, 0.9u) + grid(4.7u, 9.2u, 5.45u) + grid(9.2u, 13.75u, 9.97u)
+ + grid(13.75u, 18.3u, 14.55u) + grid(18.3u, 22.75u, 18.95u) + grid(22.75u, 27u, 23.35u))
breset reset 0 v = {vdd} * (grid_reset(0, 4.7u, 0.9u) + grid_reset(4.7u, 9.2u, 5.45u)
+ + grid_reset(9.2u, 13.75u, 9.97u) + grid_reset(13.75u, 18.3u, 14.55u)
+ + grid_reset(18.3u, 22.75u, 18.95u) + grid_reset(22.75u, 27u, 23.35u))
vtsel tsel 0 0
vfw force_write 0 0
vfr force_read 0 0

xdut vdd 0 vin vth ibias out pk0 pk1 wi0 wg0 rs0 os0 wi1 wg1 rs1 os1 ullpeak
xctrl vdd clk rst_n read reset tsel force_write force_read pk0 pk1 wi0 wi1 wg0 wg1 rs0 rs1
+ os0 os1 pk_fnd addr valid pdd_ctrl_bridge
cadc out 0 3p

.save v(src) v(out) v(os0) v(os1) v(wg0) v(wg1) v(rs0) v(rs1) v(pk_fnd)
* ends with the last read's sample, 440 ns after its os edge near 26.4 us
.tran 0.5n 26.9u 0 4n
.control
* XSPICE cuts trtol to 1 in any deck with A devices; 7 is the default of the analog benches
set xtrtol=7
run
let os = v(os0) + v(os1)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata after_release.dat v(src) v(out) os v(wg0) v(wg1) v(rs0) v(rs1) v(pk_fnd)
.endc
.end
