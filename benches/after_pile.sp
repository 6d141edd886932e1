unpiled pulse after a pile-up, through the whole circuit
.include cells/pdh.spice
.include cells/ullpeak.spice
.include benches/pdd_ctrl.inc
* Each case is a 1.0 V pulse, a 1.3 V pulse 0.6 us later (piled with it), and an unpiled
* pulse 1.5 to 1.65 us after the second. The first cell holds the first peak until the DAQ
* resets it, while the other cell arms on its tail and may be left above the pile. Each case
* has its own 1 MHz read grid, whose phase is given as in a case with its first peak at
* 1.2 us: a phase of 0.1 us puts the ticks at 1.1, 2.1 us and so on.
*   first peak  third pulse  spacing  grid phase
*   1.0 us      0.3 V        1.5 us   0.10 us
*   5.4 us      0.3 V        1.5 us   0.15 us
*   9.85 us     0.3 V        1.6 us   0.20 us
*   14.35 us    0.3 V        1.6 us   0.25 us
*   18.9 us     0.3 V        1.65 us  0.25 us
*   23.45 us    0.6 V        1.5 us   0.10 us
*   27.85 us    0.3 V        1.5 us   none
* In the last case the DAQ reads 0.5 us after each peak, or 0.1 us after the reset of the
* read before it if that is later, and resets 1 us after each read. Each case starts once
* the last one's third pulse has been read and its cell released. The truth is each local
* maximum of the summed source waveform.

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

bsrc src 0 v = 0.2 + pile(1u, 1.5u, 0.1) + pile(5.4u, 1.5u, 0.1) + pile(9.85u, 1.6u, 0.1)
+ + pile(14.35u, 1.6u, 0.1) + pile(18.9u, 1.65u, 0.1) + pile(23.45u, 1.5u, 0.4)
+ + pile(27.85u, 1.5u, 0.1)
rsrc src vin 2k
vth thsrc 0 0.25
rth thsrc vth 1k

xclk clk pdd_clock
vrst rst_n 0 pwl(0 0 100n 0 101n {vdd})
bread read 0 v = {vdd} * (grid(0, 4.8u, 0.9u) + grid(4.8u, 9.25u, 5.35u) + grid(9.25u, 13.75u, 9.85u)
+ + grid(13.75u, 18.3u, 14.4u) + grid(18.3u, 22.85u, 18.95u) + grid(22.85u, 27.25u, 23.35u)
+ + pdd_train(28.35u, 200n, 1) + pdd_train(29.45u, 200n, 1) + pdd_train(30.55u, 200n, 1))
breset reset 0 v = {vdd} * (grid_reset(0, 4.8u, 0.9u) + grid_reset(4.8u, 9.25u, 5.35u)
+ + grid_reset(9.25u, 13.75u, 9.85u) + grid_reset(13.75u, 18.3u, 14.4u)
+ + grid_reset(18.3u, 22.85u, 18.95u) + grid_reset(22.85u, 27.25u, 23.35u)
+ + pdd_train(29.35u, 100n, 1) + pdd_train(30.45u, 100n, 1))
vtsel tsel 0 0
vfw force_write 0 0
vfr force_read 0 0

xdut vdd 0 vin vth ibias out pk0 pk1 wi0 wg0 rs0 os0 wi1 wg1 rs1 os1 ullpeak
xctrl vdd clk rst_n read reset tsel force_write force_read pk0 pk1 wi0 wi1 wg0 wg1 rs0 rs1
+ os0 os1 pk_fnd addr valid pdd_ctrl_bridge
cadc out 0 3p

.save v(src) v(out) v(os0) v(os1) v(wg0) v(wg1) v(rs0) v(rs1) v(pk_fnd)
* ends with the last read's sample, 440 ns after its os edge near 30.6 us
.tran 0.5n 31.1u 0 4n
.control
* XSPICE cuts trtol to 1 in any deck with A devices; 7 is the default of the analog benches
set xtrtol=7
run
let os = v(os0) + v(os1)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata after_pile.dat v(src) v(out) os v(wg0) v(wg1) v(rs0) v(rs1) v(pk_fnd)
.endc
.end
