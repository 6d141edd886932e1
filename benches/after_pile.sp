unpiled pulse after a pile-up, through the whole circuit
.include cells/pdh.spice
.include cells/ullpeak.spice
.include benches/pdd_ctrl.inc
* Each case is a 1.0 V pulse, a 1.3 V pulse 0.6 us later (piled with it), and an unpiled
* pulse 1.5 to 1.65 us after the second. The first cell holds the first peak until the DAQ
* resets it, while the other cell arms on its tail and may be left above the pile. The
* DAQ's 1 MHz grid ticks at whole microseconds, so each case's first peak sets the grid's
* phase: with the first peak at 1.2 us, a phase of 0.1 us puts the ticks at 1.1, 2.1 us.
*   first peak  third pulse  spacing  grid phase
*   1.1 us      0.3 V        1.5 us   0.10 us
*   6.05 us     0.3 V        1.5 us   0.15 us
*   11.0 us     0.3 V        1.6 us   0.20 us
*   15.95 us    0.3 V        1.6 us   0.25 us
*   20.95 us    0.3 V        1.65 us  0.25 us
*   26.1 us     0.6 V        1.5 us   0.10 us
*   30.5 us     0.3 V        1.5 us   none
* In the last case the DAQ reads 0.5 us after each peak, or 0.1 us after the reset of the
* read before it if that is later, and resets 1 us after each read. The truth is each local
* maximum of the summed source waveform.

.param tpeak=500n
.func shaper(t0, a) {a*(time > t0 ? pow((time-t0)/tpeak, 4)*exp(4*(1-(time-t0)/tpeak)) : 0)}
.func pile(peak, spacing, a) {shaper(peak-tpeak, 0.8) + shaper(peak+0.6u-tpeak, 1.1)
+ + shaper(peak+0.6u+spacing-tpeak, a)}

vdd vdd 0 {vdd}
vsup bsup 0 {vdd}
ibias bsup ibias 10u

bsrc src 0 v = 0.2 + pile(1.1u, 1.5u, 0.1) + pile(6.05u, 1.5u, 0.1) + pile(11u, 1.6u, 0.1)
+ + pile(15.95u, 1.6u, 0.1) + pile(20.95u, 1.65u, 0.1) + pile(26.1u, 1.5u, 0.4)
+ + pile(30.5u, 1.5u, 0.1)
rsrc src vin 2k
vth thsrc 0 0.25
rth thsrc vth 1k

xclk clk pdd_clock
vrst rst_n 0 pwl(0 0 100n 0 101n {vdd})
* the grid up to 30 us, then the last case's reads
bread read 0 v = {vdd} * (time < 30.3u ? pdd_train(1u, 200n, 1u)
+ : pdd_train(31u, 200n, 1) + pdd_train(32.1u, 200n, 1) + pdd_train(33.2u, 200n, 1))
breset reset 0 v = {vdd} * (time < 30.3u ? pdd_train(1.6u, 100n, 1u)
+ : pdd_train(32u, 100n, 1) + pdd_train(33.1u, 100n, 1))
vtsel tsel 0 0
vfw force_write 0 0
vfr force_read 0 0

xdut vdd 0 vin vth ibias out pk0 pk1 wi0 wg0 rs0 os0 wi1 wg1 rs1 os1 ullpeak
xctrl vdd clk rst_n read reset tsel force_write force_read pk0 pk1 wi0 wi1 wg0 wg1 rs0 rs1
+ os0 os1 pk_fnd addr valid pdd_ctrl_bridge
cadc out 0 3p

.save v(src) v(out) v(os0) v(os1) v(wg0) v(wg1) v(rs0) v(rs1) v(pk_fnd)
* ends with the last read's sample, 440 ns after its os edge near 33.25 us
.tran 0.5n 33.75u 0 4n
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
