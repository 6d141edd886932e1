* pdh: one peak detect and hold cell
* Drawn flat in layout/pdh.tcl. Its estimated wire loads are gone: LVS refuses ideal
* elements, and the extracted netlist (build/extracted/pdh.spice) brings the real ones.
.subckt pdh vdd vss vin vth pdd_out pk wi wg rs os ib tail ref
xota vdd vss hold inn out ib wi ota
xrect vdd vss vin inn out hold vth wi wg rs rectifier
xcmp vdd vss out tail ref pk comparator
xsel vdd vss out pdd_out os outsel
.ends pdh
