droop of two held cells at 0.3 and 1.3 V
.include cells/pdh.spice
* each cell is reset to its level, then held in READ for 20 us with its output switch open

.options reltol=1e-6 chgtol=1e-17 abstol=1e-14

vdd vdd 0 {vdd}
vsup bsup 0 {vdd}
ibias bsup ibias 10u
xbias vdd 0 ibias ota0 ota1 tail0 tail1 ref0 ref1 bias

vinsrc src 0 0.2
rsrc src vin 2k
vlow lowsrc 0 0.3
rlow lowsrc vlow 1k
vhigh highsrc 0 1.3
rhigh highsrc vhigh 1k

vwi wi 0 0
vwg wg 0 0
vrs rs 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vos os 0 0

xlow vdd 0 vin vlow out pklow wi wg rs os ota0 tail0 ref0 pdh
xhigh vdd 0 vin vhigh out pkhigh wi wg rs os ota1 tail1 ref1 pdh
cadc out 0 3p

.save v(xlow.hold) v(xhigh.hold)
.tran 1n 25u 0 100n
.control
run
meas tran low_start find v(xlow.hold) at=5u
meas tran low_end find v(xlow.hold) at=25u
meas tran high_start find v(xhigh.hold) at=5u
meas tran high_end find v(xhigh.hold) at=25u
let low_rate = (low_end - low_start)/20e-6
let high_rate = (high_end - high_start)/20e-6
echo "droop at 0.3 V: $&low_rate mV/ms"
echo "droop at 1.3 V: $&high_rate mV/ms"
let worst = abs(low_rate)
if abs(high_rate) > worst
  let worst = abs(high_rate)
end
echo "rate_mv_per_ms = $&worst"
.endc
.end
