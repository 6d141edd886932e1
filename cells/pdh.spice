* pdh: one peak detect and hold cell
.subckt pdh vdd vss vin vth pdd_out pk wi wg rs os ib tail ref
xota vdd vss hold inn out ib wi ota
xrect vdd vss vin inn out hold vth wi wg rs rectifier
xcmp vdd vss out tail ref pk comparator
xsel vdd vss out pdd_out os outsel

* estimated wire loads, until the cell is drawn
cwhold hold vss 10f
cwout out vss 15f
cwinn inn vss 10f
cwpk pk vss 5f
.ends pdh
