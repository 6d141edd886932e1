outsel on-resistance, charge injection and load on pdd_out
Vdd vdd 0 {vdd}

* on-resistance: 10 mV across the closed switch, swept over the output range
Vlevel level 0 0.8
Vsense level ron_in 0
Eshift ron_shift 0 level 0 1
Vdrop ron_shift ron_out 10m
Xron vdd 0 ron_in ron_out vdd outsel

* select pulse from logic, 1 ns edges
Vselect select_drive 0 pwl(0 0 100n 0 101n {vdd} 400n {vdd} 401n 0)
Rselect select_drive select 1k

* injection at three levels, OTA output as 1 kOhm, pdd_out precharged to the same level
Vlow low_source 0 0.3
Rlow low_source low_in 1k
Xlow vdd 0 low_in low_out select outsel
Clow low_out 0 3p
Vmid mid_source 0 0.8
Rmid mid_source mid_in 1k
Xmid vdd 0 mid_in mid_out select outsel
Cmid mid_out 0 3p
Vhigh high_source 0 1.3
Rhigh high_source high_in 1k
Xhigh vdd 0 high_in high_out select outsel
Chigh high_out 0 3p
.ic v(low_out)=0.3 v(mid_out)=0.8 v(high_out)=1.3

* off-state load on pdd_out at 0.8 V
Vhold hold_source 0 0.8
Rhold hold_source hold_in 1k
Xoff vdd 0 hold_in off_out 0 outsel
Vprobe off_out 0 dc 0.8 ac 1

.control
dc vlevel 0.2 1.4 0.025
let ron = 10m/i(vsense)
let ron_max = vecmax(ron)
echo "ron_max_ohm = $&ron_max"

ac lin 1 1meg 1meg
let out_cap = abs(imag(i(vprobe)))/(2*pi*1meg)*1e15
echo "out_cap_ff = $&out_cap"

tran 0.05n 600n
* charge that each source must take back from in, closing then opening
meas tran low_close integ i(vlow) from=95n to=300n
meas tran low_open integ i(vlow) from=395n to=600n
meas tran mid_close integ i(vmid) from=95n to=300n
meas tran mid_open integ i(vmid) from=395n to=600n
meas tran high_close integ i(vhigh) from=95n to=300n
meas tran high_open integ i(vhigh) from=395n to=600n
let close_max = 1e15*max(max(abs(low_close), abs(mid_close)), abs(high_close))
let open_max = 1e15*max(max(abs(low_open), abs(mid_open)), abs(high_open))
let injection = max(close_max, open_max)

* step left on pdd_out when the switch opens
meas tran low_left find v(low_out) at=590n
meas tran mid_left find v(mid_out) at=590n
meas tran high_left find v(high_out) at=590n
let step_max = 1e3*max(max(abs(low_left - 0.3), abs(mid_left - 0.8)), abs(high_left - 1.3))

echo "injection_fc = $&injection"
echo "injection_close_fc = $&close_max"
echo "injection_open_fc = $&open_max"
echo "out_step_mv = $&step_max"
.endc
.end
