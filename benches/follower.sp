READ follower loop gain into outsel and the 3 pF adc
* the loop is broken between the feedback switch and the ota's minus input

vdd vdd 0 {vdd}
vsup bsup 0 {vdd}
ibias bsup ibias 10u
xbias vdd 0 ibias ota0 ota1 tail0 tail1 ref0 ref1 bias
rota1 vdd ota1 100k
rtail1 vdd tail1 200k
rref1 vdd ref1 2meg

* held level, brought onto the hold node through a large resistor for the operating point
vhold hsrc 0 0.8
rhold hsrc hold 1g
vinsrc src 0 0.2
rsrc src vin 2k
vth vth 0 0.25
vwi wi 0 0
vwg wg 0 0
vrs rs 0 0
vos os 0 {vdd}

xota vdd 0 hold oinn out ota0 wi ota
xrect vdd 0 vin rinn out hold vth wi wg rs rectifier
xcmp vdd 0 out tail0 ref0 pk comparator
xsel vdd 0 out pdd_out os outsel
cwhold hold 0 10f
cwout out 0 15f
cwinn rinn 0 10f
cwpk pk 0 5f
cadc pdd_out 0 3p
cwpdd pdd_out 0 30f

lbreak rinn oinn 1g
cinj oinn ac 1
vac ac 0 dc 0 ac 1

.control
* into outsel and the 3 pF adc (the row), then with the output switch open, as a held cell
* waits in the fifo; each at the first and the last unity crossing, whichever is worse
let worst = 180
let open_worst = 180
foreach level 0.3 0.8 1.3
    alter vhold dc = $level
    ac dec 40 10k 3g
    let lg = -v(rinn)/v(oinn)
    let gdb = db(lg)
    let ph = 180*cph(lg)/pi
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
    echo "held at $level into 3 pF: unity $&fc Hz, margin $&pm deg"
    if pm < worst
      let worst = pm
    end
end
alter vos dc = 0
foreach level 0.3 0.8 1.3
    alter vhold dc = $level
    ac dec 40 10k 3g
    let lg = -v(rinn)/v(oinn)
    let gdb = db(lg)
    let ph = 180*cph(lg)/pi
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
    echo "held at $level, output open: unity $&fc Hz, margin $&pm deg"
    if pm < open_worst
      let open_worst = pm
    end
end
echo "phase_margin_deg = $&worst"
echo "open_phase_margin_deg = $&open_worst"
.endc
.end
