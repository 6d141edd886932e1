production test through the static pins: each cell's peak error and droop via tsel, force_write and force_read
.include cells/pdh.spice
.include cells/ullpeak.spice
.include benches/pdd_ctrl.inc
* four captures, 8.5 us apart: cell 0 at 1.3 and 0.3 V, then cell 1 at 1.3 and 0.3 V
* Each capture holds force_write while its pulse passes, turns to force_read 400 ns after the
* peak, samples pdd_out 440 ns after os rises (as the peak bench reads) and again 1 and 6 us
* after it for the droop, then drops force_read so the controller releases the cell.

.param tpeak=500n
.func shaper(t0, a) {a*(time > t0 ? pow((time-t0)/tpeak, 4)*exp(4*(1-(time-t0)/tpeak)) : 0)}
.param b0=0.4u
.param b1=8.9u
.param b2=17.4u
.param b3=25.9u

vdd vdd 0 {vdd}
vsup bsup 0 {vdd}
ibias bsup ibias 10u

* shaper pulses through the multiplexer's 2 kOhm, peaks 0.9 us after each capture starts
bsrc src 0 v = 0.2 + shaper({b0+0.4u}, 1.1) + shaper({b1+0.4u}, 0.1) + shaper({b2+0.4u}, 1.1)
+ + shaper({b3+0.4u}, 0.1)
rsrc src vin 2k
vth thsrc 0 0.25
rth thsrc vth 1k

* 50 MHz clock and reset
xclk clk pdd_clock
vrst rst_n 0 pwl(0 0 100n 0 101n {vdd})

* tester pins
vtsel tsel 0 pwl(0 0 {b2-0.2u} 0 {b2-0.2u+1n} {vdd})
vfw force_write 0 pwl(0 0
+ {b0} 0 {b0+1n} {vdd} {b0+1.3u} {vdd} {b0+1.3u+1n} 0
+ {b1} 0 {b1+1n} {vdd} {b1+1.3u} {vdd} {b1+1.3u+1n} 0
+ {b2} 0 {b2+1n} {vdd} {b2+1.3u} {vdd} {b2+1.3u+1n} 0
+ {b3} 0 {b3+1n} {vdd} {b3+1.3u} {vdd} {b3+1.3u+1n} 0)
vfr force_read 0 pwl(0 0
+ {b0+1.3u} 0 {b0+1.3u+1n} {vdd} {b0+7.5u} {vdd} {b0+7.5u+1n} 0
+ {b1+1.3u} 0 {b1+1.3u+1n} {vdd} {b1+7.5u} {vdd} {b1+7.5u+1n} 0
+ {b2+1.3u} 0 {b2+1.3u+1n} {vdd} {b2+7.5u} {vdd} {b2+7.5u+1n} 0
+ {b3+1.3u} 0 {b3+1.3u+1n} {vdd} {b3+7.5u} {vdd} {b3+7.5u+1n} 0)
vread read 0 0
vreset reset 0 0

xdut vdd 0 vin vth ibias out pk0 pk1 wi0 wg0 rs0 os0 wi1 wg1 rs1 os1 ullpeak
xctrl vdd clk rst_n read reset tsel force_write force_read pk0 pk1 wi0 wi1 wg0 wg1 rs0 rs1
+ os0 os1 pk_fnd addr valid pdd_ctrl_bridge
cadc out 0 3p

.save v(vdd) v(out) v(os0) v(os1) v(addr)
* ends with the last droop sample, 6 us after the last capture's os edge at b3 + 1.39 us
.tran 0.5n 33.3u 0 4n
.control
* XSPICE cuts trtol to 1 in any deck with A devices; 7 is the default of the analog benches
set xtrtol=7
run
let worst_error = 0
let worst_droop = 0
let failed = 0
let truth = vector(4)
let truth[0] = 1.3
let truth[1] = 0.3
let truth[2] = 1.3
let truth[3] = 0.3
* capture starts b0 to b3
let starts = vector(4)
let starts[0] = 0.4u
let starts[1] = 8.9u
let starts[2] = 17.4u
let starts[3] = 25.9u
let os = (v(os0) + v(os1))/v(vdd)
let index = 0
while index < 4
  * A failed meas keeps the value it had, so each starts from an impossible one.
  let os_rise = -1
  let value = -1
  let first = -1
  let last = -1
  let cell = -1
  let from = starts[index]
  meas tran os_rise when os=0.5 rise=1 from=$&from
  let t_read = os_rise + 440n
  let t_first = os_rise + 1u
  let t_last = os_rise + 6u
  meas tran value find v(out) at=$&t_read
  meas tran first find v(out) at=$&t_first
  meas tran last find v(out) at=$&t_last
  meas tran cell find v(addr) at=$&t_read
  if os_rise < from
    echo "capture $&index: no os edge after $&from s"
    let failed = 1
  end
  if value < 0 | first < 0 | last < 0 | cell < 0
    echo "capture $&index: a sample of pdd_out or addr is missing"
    let failed = 1
  end
  let expected = truth[index]
  let error = (value - expected)*1e3
  let droop = (last - first)/5e-6
  echo "capture $&index: cell address $&cell V, read $&value V against $&expected V, error $&error mV, droop $&droop mV/ms"
  if abs(error) > worst_error
    let worst_error = abs(error)
  end
  if abs(droop) > worst_droop
    let worst_droop = abs(droop)
  end
  let index = index + 1
end
if failed = 0
  echo "peak_error_mv = $&worst_error"
  echo "droop_mv_per_ms = $&worst_droop"
end
.endc
.end
