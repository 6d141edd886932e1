ota loop gain in both compensations
* follower loop broken by a large inductor, so dc is closed and ac is open

vdd vdd 0 {vdd}
* the bias block's 10 uA output, as a bench current
iob ob 0 10u

vcm cm 0 0.8
vsel sel 0 0
bwrt wrt 0 v = v(vdd)*v(sel)
xdut vdd 0 cm inn out ob wrt ota
lbreak out inn 1g
cinj inn ac 1
vac ac 0 dc 0 ac 1
* load: outsel's on resistance into the 3 pF adc, plus the comparator and M1 gate
ron out pout 2k
cload pout 0 3p
cgate out 0 40f

.control
set wr_singlescale
let worst_pm = 180
let slowest = 1e12
let worst_gain = 200
let min_gbw = 1e12
foreach cmv 0.3 0.8 1.3
  alter vcm dc = $cmv
  ac dec 20 1k 2g
  let lg = -v(out)/v(inn)
  let gdb = db(lg)
  let ph = 180*cph(lg)/pi
  meas ac gbw when gdb=0
  meas ac g0 find gdb at=1k
  meas ac phx find ph when gdb=0
  let pm = 180 + phx
  echo "read cm $cmv: gain $&g0 dB, unity $&gbw Hz, margin $&pm deg"
  if pm < worst_pm
    let worst_pm = pm
  end
  if g0 < worst_gain
    let worst_gain = g0
  end
  if gbw < min_gbw
    let min_gbw = gbw
  end
end
let gbw_mhz = min_gbw/1e6
echo "read_pm_deg = $&worst_pm"
echo "read_gbw_mhz = $&gbw_mhz"
echo "dc_gain_db = $&worst_gain"

* write: the integrator's unity frequency read from the gain at 1 MHz, where
* the nulling zero and the parasitic poles are still far away
alter vsel dc = 1
alter ron = 1g
foreach cmv 0.3 0.8 1.3
  alter vcm dc = $cmv
  ac lin 1 1meg 1meg
  let integ = abs(v(out)/v(inn))*1
  let integ_mhz = integ
  echo "write cm $cmv: integrator unity $&integ_mhz MHz"
  if integ_mhz < slowest
    let slowest = integ_mhz
  end
end
echo "write_integrator_mhz = $&slowest"

alter vsel dc = 0
alter vcm dc = 0.8
op
let isup = -i(vdd)*1e6
echo "supply_ua = $&isup"
.endc
.end
