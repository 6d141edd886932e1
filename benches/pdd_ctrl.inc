* pdd_ctrl through d_cosim, with its analog bridges
*
* The library comes from `make cosim`. signoff replaces $ROOT in included files
* as well as in the deck, so the model line can live here. A plain ngspice run
* needs $ROOT replaced by hand in this file too.
*
* vlnggen maps each vector most significant bit first, so the first node of the
* input list is din[8] and the first node of the output list is dout[10]:
*
*   din  = {pk1, pk0, force_read, force_write, tsel, reset, read, rst_n, clk}
*   dout = {valid, addr, pk_fnd, os1, os0, rs1, rs0, wg1, wg0, wi1, wi0}
*
* Every output is 0 until the first clock edge with rst_n low, so a deck holds
* rst_n low for at least two clocks. Use one instance per deck, because the
* d_cosim shim keeps its output history in static storage.
*
* clk is a digital node, drawn by pdd_clock: its rising edge is an event at 6.7 ns
* into every period, so the controller's edge comes at the same point of every
* clock and costs no analog breakpoint.

* d_cosim sends an output change with no new time step when its input event lies within
* the output delay of the step's end, and a second such event in the same step cancels
* the first one's changes. With the default 1 ns a pk rise just before a clock edge that
* moves a switch lost its pk_fnd pulse, so the delay is the smallest that it takes.
.model pdd_ctrl_sim d_cosim simulation="$ROOT/build/cosim/pdd_ctrl_cosim.so" delay=1p

.subckt pdd_ctrl_bridge vdd clk rst_n read reset tsel force_write force_read pk0 pk1
+ wi0 wi1 wg0 wg1 rs0 rs1 os0 os1 pk_fnd addr valid

* input threshold at half the supply
ehalf half 0 vdd 0 0.5
ain [%vd(pk1 half) %vd(pk0 half) %vd(force_read half) %vd(force_write half) %vd(tsel half)
+ %vd(reset half) %vd(read half) %vd(rst_n half)]
+ [d_pk1 d_pk0 d_force_read d_force_write d_tsel d_reset d_read d_rst_n] pdd_ctrl_adc

* controller
actrl [d_pk1 d_pk0 d_force_read d_force_write d_tsel d_reset d_read d_rst_n clk]
+ [d_valid d_addr d_pk_fnd d_os1 d_os0 d_rs1 d_rs0 d_wg1 d_wg0 d_wi1 d_wi0] pdd_ctrl_sim

* output gates
* The bridges swing 0 to 1 V and the sources scale them by v(vdd), so the
* levels follow the supply node and no current is drawn from it.
aout [d_valid d_addr d_pk_fnd d_os1 d_os0 d_rs1 d_rs0 d_wg1 d_wg0 d_wi1 d_wi0]
+ [u_valid u_addr u_pk_fnd u_os1 u_os0 u_rs1 u_rs0 u_wg1 u_wg0 u_wi1 u_wi0] pdd_ctrl_dac
bvalid  valid  0 v = v(vdd) * v(u_valid)
baddr   addr   0 v = v(vdd) * v(u_addr)
bpk_fnd pk_fnd 0 v = v(vdd) * v(u_pk_fnd)
bos1    os1    0 v = v(vdd) * v(u_os1)
bos0    os0    0 v = v(vdd) * v(u_os0)
brs1    rs1    0 v = v(vdd) * v(u_rs1)
brs0    rs0    0 v = v(vdd) * v(u_rs0)
bwg1    wg1    0 v = v(vdd) * v(u_wg1)
bwg0    wg0    0 v = v(vdd) * v(u_wg0)
bwi1    wi1    0 v = v(vdd) * v(u_wi1)
bwi0    wi0    0 v = v(vdd) * v(u_wi0)

.model pdd_ctrl_adc adc_bridge in_low=0 in_high=0 rise_delay=1n fall_delay=1n
.model pdd_ctrl_dac dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
.ends pdd_ctrl_bridge

* pulse train from 0 to 1 with 1 ns edges, as pulse(0 1 delay 1n 1n width period)
* Behavioural sources set no breakpoints, so the benches draw their DAQ pins
* with it. Each such edge must come at least one maximum time step before the rising
* clock edge that is to sample it.
.func pdd_train(delay, width, period) {(time >= delay) * max(0, min(1,
+ min((time - delay - period*floor((time - delay)/period))/1n,
+ (width + 2n - (time - delay - period*floor((time - delay)/period)))/1n)))}

* 50 MHz clock as a digital node, rising 6.7 ns into each period (init_phase 77.4
* degrees) and falling 9 ns later. An event needs a time point but no breakpoint, so
* a quiet period costs the points of the maximum step and its two edges.
.subckt pdd_clock clk
vrate rate 0 1
aosc rate clk pdd_clock_osc
.model pdd_clock_osc d_osc cntl_array=[0 2] freq_array=[50e6 50e6] duty_cycle=0.45
+ init_phase=77.4 rise_delay=1e-12 fall_delay=1e-12
.ends pdd_clock
