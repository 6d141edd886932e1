comparator delay, supply and replica level
Vdd vdd 0 {vdd}
Vcomparator supply 0 {vdd}
Vbench bench 0 {vdd}

* bias tree, unused outputs parked at vdd
Ibias bench ibias 10u
Xbias vdd 0 ibias vdd vdd tail vdd ref vdd bias

* vg ramps at 20, 10 and 50 V/us through the OTA's output resistance onto M1's gate
Vdrive drive 0 pwl(0 0.3 300n 0.3 372.5n 1.75 600n 1.75 672.5n 0.3 900n 0.3 1045n 1.75
+ 1300n 1.75 1372.5n 0.3 1600n 0.3 1629n 1.75 1900n 1.75 1929n 0.3 2200n 0.3)
Rdrive drive vg 2k
Cgate vg 0 20f

Xcomparator supply 0 vg tail ref pk comparator
Cload pk 0 20f

.control
save v(supply) v(drive) v(vg) v(ref) v(pk) v(tail) i(vcomparator)
tran 0.2n 2200n
let half = v(supply)[0]/2

* delays from vg crossing ref to pk through vdd/2
meas tran cross_20 when v(vg)=v(ref) rise=1
meas tran edge_20 when v(pk)=$&half rise=1
meas tran cross_10 when v(vg)=v(ref) rise=2
meas tran edge_10 when v(pk)=$&half rise=2
meas tran cross_50 when v(vg)=v(ref) rise=3
meas tran edge_50 when v(pk)=$&half rise=3
meas tran cross_fall when v(vg)=v(ref) fall=1
meas tran edge_fall when v(pk)=$&half fall=1
let delay_20 = (edge_20 - cross_20)*1e9
let delay_10 = (edge_10 - cross_10)*1e9
let delay_50 = (edge_50 - cross_50)*1e9
let delay_fall = (edge_fall - cross_fall)*1e9

* charge pulled from vg while stage falls, less the same span before the crossing
let current_in = (v(drive) - v(vg))/2k
let before = cross_20 - 15n
let after = cross_20 + 15n
meas tran charge_before integ current_in from=$&before to=$&cross_20
meas tran charge_after integ current_in from=$&cross_20 to=$&after
let kick = (charge_after - charge_before)*1e15

* idle current with pk high and with pk low
meas tran current_high avg i(vcomparator) from=500n to=590n
meas tran current_low avg i(vcomparator) from=800n to=890n
meas tran ref_level avg v(ref) from=800n to=890n
meas tran tail_level avg v(tail) from=800n to=890n
let supply_high = -1e6*current_high
let supply_low = -1e6*current_low
let supply_max = max(supply_high, supply_low)

echo "delay_ns = $&delay_20"
echo "delay_10v_per_us_ns = $&delay_10"
echo "delay_50v_per_us_ns = $&delay_50"
echo "fall_delay_ns = $&delay_fall"
echo "kick_fc = $&kick"
echo "supply_ua = $&supply_max"
echo "supply_pk_high_ua = $&supply_high"
echo "supply_pk_low_ua = $&supply_low"
echo "ref_v = $&ref_level"
echo "tail_v = $&tail_level"
.endc
.end
