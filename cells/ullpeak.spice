* ullpeak: two peak detect and hold cells on one bias tree, sharing vin and pdd_out
.subckt ullpeak vdd vss vin vth ibias pdd_out pk0 pk1 wi0 wg0 rs0 os0 wi1 wg1 rs1 os1
xbias vdd vss ibias ota0 ota1 tail0 tail1 ref0 ref1 bias
xcell0 vdd vss vin vth pdd_out pk0 wi0 wg0 rs0 os0 ota0 tail0 ref0 pdh
xcell1 vdd vss vin vth pdd_out pk1 wi1 wg1 rs1 os1 ota1 tail1 ref1 pdh

* estimated wire loads of the shared nets, until the core is drawn
cwvin vin vss 30f
cwout pdd_out vss 30f
cwvth vth vss 20f
.ends ullpeak
