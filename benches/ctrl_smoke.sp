pdd_ctrl co-simulation smoke test

.include benches/pdd_ctrl.inc

vdd vdd 0 {vdd}

* clock, reset and DAQ
xclk   clk   pdd_clock
vrst   rst_n 0 pwl(0 0 100n 0 101n {vdd})
vread  read  0 pulse(0 {vdd} 2u 1n 1n 400n 2u)
vreset reset 0 pulse(0 {vdd} 2.6u 1n 1n 100n 2u)
vtsel  tsel        0 0
vwrite force_write 0 0
vforce force_read  0 0

* comparators: input below vth from 200 ns, one event on each cell
vpk0 pk0_source 0 pwl(0 0 200n 0 201n {vdd} 1u {vdd} 1.001u 0 1.5u 0 1.501u {vdd})
vpk1 pk1_source 0 pwl(0 0 200n 0 201n {vdd} 3u {vdd} 3.001u 0 3.5u 0 3.501u {vdd})
rpk0 pk0_source pk0 1k
rpk1 pk1_source pk1 1k

xctrl vdd clk rst_n read reset tsel force_write force_read pk0 pk1
+ wi0 wi1 wg0 wg1 rs0 rs1 os0 os1 pk_fnd addr valid pdd_ctrl_bridge

.tran 0.5n 5.2u

.control
save v(vdd) v(pk0) v(wg0) v(wg1) v(rs0) v(rs1) v(os0) v(os1) v(pk_fnd) v(addr)
run

* rising edges at half the supply
let half = v(vdd)[0] / 2
let n = length(time)
let late = time[1, n - 1] gt 200n
let wg0_up = (v(wg0)[1, n - 1] gt half) gt (v(wg0)[0, n - 2] gt half)
let wg1_up = (v(wg1)[1, n - 1] gt half) gt (v(wg1)[0, n - 2] gt half)
let os0_up = (v(os0)[1, n - 1] gt half) gt (v(os0)[0, n - 2] gt half)
let os1_up = (v(os1)[1, n - 1] gt half) gt (v(os1)[0, n - 2] gt half)
let rs0_up = (v(rs0)[1, n - 1] gt half) gt (v(rs0)[0, n - 2] gt half)
let rs1_up = (v(rs1)[1, n - 1] gt half) gt (v(rs1)[0, n - 2] gt half)
let found_up = (v(pk_fnd)[1, n - 1] gt half) gt (v(pk_fnd)[0, n - 2] gt half)

let arms = floor(mean(wg0_up + wg1_up) * (n - 1) + 0.5)
let peaks = floor(mean(found_up) * (n - 1) + 0.5)
let reads = floor(mean(os0_up + os1_up) * (n - 1) + 0.5)
let releases = floor(mean((rs0_up + rs1_up) * late) * (n - 1) + 0.5)

* last address read, and pk_fnd after the peak of cell 0
let last_address = v(addr)[n - 1] gt half
meas tran pk_to_pk_fnd trig v(pk0) val=$&half rise=2 targ v(pk_fnd) val=$&half rise=1
let pk_fnd_delay_ns = pk_to_pk_fnd * 1e9

echo "arms = $&arms"
echo "peaks = $&peaks"
echo "reads = $&reads"
echo "releases = $&releases"
echo "last_address = $&last_address"
echo "pk_fnd_delay_ns = $&pk_fnd_delay_ns"
.endc

.end
