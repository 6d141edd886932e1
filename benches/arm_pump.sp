hold capacitor pumped past the input by the arm, vin 2 and 20 mV above vth
.include cells/pdh.spice
* Two empty cells, each with its own input and vth, arm together in the controller's
* order: wg rises, rs falls 40 ns later, C_H - vin is read 200 ns after that.
* The operating point is the settled empty cell, so the arm comes at 100 ns.

vdd vdd 0 {vdd}
vsup bsup 0 {vdd}
ibias bsup ibias 10u
xbias vdd 0 ibias ota0 ota1 tail0 tail1 ref0 ref1 bias

* inputs through the multiplexer's 2 kOhm
vinsrc2 src2 0 0.252
rsrc2 src2 vin2 2k
vinsrc20 src20 0 0.270
rsrc20 src20 vin20 2k
vth2 thsrc2 0 0.25
rth2 thsrc2 vth2 1k
vth20 thsrc20 0 0.25
rth20 thsrc20 vth20 1k

* controller phases: EMPTY, TRACK, ARMED
vwi wi 0 {vdd}
vwg wg 0 pwl(0 0 100n 0 101n {vdd})
vrs rs 0 pwl(0 {vdd} 140n {vdd} 141n 0)
vos os 0 0

x2 vdd 0 vin2 vth2 out pk2 wi wg rs os ota0 tail0 ref0 pdh
x20 vdd 0 vin20 vth20 out pk20 wi wg rs os ota1 tail1 ref1 pdh
cadc out 0 3p

.save v(x2.hold) v(vin2) v(x20.hold) v(vin20)
.tran 1n 340n 0 4n
.control
run
* A failed meas keeps the value it had, so each starts from an impossible one.
let hold2 = -1
let in2 = -1
let start2 = -1
let hold20 = -1
let in20 = -1
let start20 = -1
meas tran hold2 find v(x2.hold) at=340n
meas tran in2 find v(vin2) at=340n
meas tran start2 find v(x2.hold) at=100n
meas tran hold20 find v(x20.hold) at=340n
meas tran in20 find v(vin20) at=340n
meas tran start20 find v(x20.hold) at=100n
if hold2 < 0 | in2 < 0 | start2 < 0 | hold20 < 0 | in20 < 0 | start20 < 0
  echo "a sample of C_H or vin is missing"
else
  let pump2 = (hold2 - in2)*1e3
  let pump20 = (hold20 - in20)*1e3
  echo "C_H before the arm: $&start2 V and $&start20 V"
  echo "pump_2mv_mv = $&pump2"
  echo "pump_20mv_mv = $&pump20"
  let worst = abs(pump2)
  if abs(pump20) > worst
    let worst = abs(pump20)
  end
  echo "pump_mv = $&worst"
end
.endc
.end
