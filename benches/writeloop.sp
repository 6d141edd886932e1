write loop gain: ota, gate switch, M1 and the hold capacitor
* the loop is broken at the ota's plus input by a large inductor; a bench current
* sink on the hold node sets M1's current as a rising pulse would
* The row is the worst of 25 uA and 2.5 uA. The capture region, where the peak is decided,
* is printed beside it at 0.25 uA and at 30 nA, where the comparator fires.

vdd vdd 0 {vdd}
vsup bsup 0 {vdd}
ibias bsup ibias 10u
xbias vdd 0 ibias ota0 ota1 tail0 tail1 ref0 ref1 bias
rota1 vdd ota1 100k
rtail1 vdd tail1 200k
rref1 vdd ref1 2meg

vinsrc src 0 0.8
rsrc src vin 2k
vth vth 0 0.25
vwi wi 0 {vdd}
vwg wg 0 {vdd}
vrs rs 0 0
vos os 0 0

xota vdd 0 inp inn out ota0 wi ota
xrect vdd 0 vin inn out hold vth wi wg rs rectifier
xcmp vdd 0 out tail0 ref0 pk comparator
* the open output switch loads the ota output as in the cell
xsel vdd 0 out pdd_out os outsel
cadc pdd_out 0 3p
cwhold hold 0 10f
cwout out 0 15f
cwinn inn 0 10f
cwpk pk 0 5f

lbreak hold inp 1g
cinj inp ac 1
vac ac 0 dc 0 ac 1
iload hold 0 25u

.control
let worst = 180
let k = 0
foreach iload 25u 2.5u 0.25u 0.03u
  alter iload dc = $iload
  ac dec 40 10k 3g
  let lg = -v(hold)/v(inp)
  let gdb = db(lg)
  let ph = 180*cph(lg)/pi
  * the first and the last unity crossing, so a second crossing near the ota's own
  * poles cannot hide
  meas ac fc when gdb=0 fall=1
  meas ac phc find ph when gdb=0 fall=1
  meas ac fcl when gdb=0 fall=last
  meas ac phcl find ph when gdb=0 fall=last
  let pm = 180 + phc
  let pml = 180 + phcl
  if pml < pm
    let pm = pml
    let fc = fcl
  end
  echo "M1 at $iload: crossover $&fc Hz, margin $&pm deg"
  if k = 0
    echo "pm_25u_deg = $&pm"
  end
  if k = 1
    echo "pm_2u5_deg = $&pm"
  end
  if k = 2
    echo "pm_250n_deg = $&pm"
  end
  if k = 3
    echo "pm_30n_deg = $&pm"
  end
  if k < 2
    if pm < worst
      let worst = pm
    end
  end
  let k = k + 1
end
echo "phase_margin_deg = $&worst"
.endc
.end
