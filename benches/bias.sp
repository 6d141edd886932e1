bias output currents and supply
Vdd vdd 0 {vdd}
Vbench bench 0 {vdd}
Ibias bench ibias 10u

* output levels, swept together from the bottom to the top of each range
Vlevel level 0 0
Eota_span ota_span 0 level 0 0.6
Vota_base set_ota ota_span 0.8
Etail_span tail_span 0 level 0 0.8
Vtail_base set_tail tail_span 0.2
Eref_span ref_span 0 level 0 0.8
Vref_base set_ref ref_span 0.6

* every output follows its set level from vdd, so its current is drawn from vdd
Eota0 vdd ota0 vdd set_ota 1
Eota1 vdd ota1 vdd set_ota 1
Etail0 vdd tail0 vdd set_tail 1
Etail1 vdd tail1 vdd set_tail 1
Eref0 vdd ref0 vdd set_ref 1
Eref1 vdd ref1 vdd set_ref 1

Xbias vdd 0 ibias ota0 ota1 tail0 tail1 ref0 ref1 bias

.control
dc vlevel 0 1 0.125
let ota0 = 1e6*i(eota0)
let ota1 = 1e6*i(eota1)
let tail0 = 1e6*i(etail0)
let tail1 = 1e6*i(etail1)
let ref0 = 1e6*i(eref0)
let ref1 = 1e6*i(eref1)
let supply = -1e6*i(vdd)

* mid levels (1.1, 0.6 and 1.0 V) are at index 4
let ota0_mid = ota0[4]
let ota1_mid = ota1[4]
let tail0_mid = tail0[4]
let tail1_mid = tail1[4]
let ref0_mid = ref0[4]
let ref1_mid = ref1[4]
let supply_mid = supply[4]

* spread over each range, worst of the two cells, against the mid value
let ota_spread = 100*max((vecmax(ota0)-vecmin(ota0))/ota0_mid, (vecmax(ota1)-vecmin(ota1))/ota1_mid)
let tail_spread = 100*max((vecmax(tail0)-vecmin(tail0))/tail0_mid, (vecmax(tail1)-vecmin(tail1))/tail1_mid)
let ref_spread = 100*max((vecmax(ref0)-vecmin(ref0))/ref0_mid, (vecmax(ref1)-vecmin(ref1))/ref1_mid)

echo "ota0_ua = $&ota0_mid"
echo "ota1_ua = $&ota1_mid"
echo "tail0_ua = $&tail0_mid"
echo "tail1_ua = $&tail1_mid"
echo "ref0_ua = $&ref0_mid"
echo "ref1_ua = $&ref1_mid"
echo "ota_spread_pct = $&ota_spread"
echo "tail_spread_pct = $&tail_spread"
echo "ref_spread_pct = $&ref_spread"
echo "supply_ua = $&supply_mid"
.endc
.end
