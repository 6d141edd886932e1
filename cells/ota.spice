* ota: complementary-input folded-cascode first stage, common-source second stage, switched Miller compensation
.subckt ota vdd vss inp inn out ib wrt

* bias from the 10 uA reference sunk at ib
XPB ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6
XPN nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.6 as=0.6 pd=4.6 ps=4.6
XNB nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.3 as=0.3 pd=2.6 ps=2.6

* cascode gate references, weak diodes so the current sources keep about 0.2 V of headroom
XPCB vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.13 as=0.13 pd=1.46 ps=1.46
XNCS vcp nb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XPCS vcn ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
XNCB vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.13 as=0.13 pd=1.46 ps=1.46

* nmos input pair, 40 uA tail for the WRITE integrator speed; lvt keeps it on down to 0.6 V at ss_cold
XNT tn nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6
XN1 fa inn tn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.4 as=2.4 pd=16.6 ps=16.6
XN2 fb inp tn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.4 as=2.4 pd=16.6 ps=16.6

* pmos input pair, 40 uA tail; lvt keeps it on up to about 0.8 V at ss_cold
XPT tp ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.4 as=2.4 pd=16.6 ps=16.6
XP1 fc inn tp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.8 as=4.8 pd=32.6 ps=32.6
XP2 fd inp tp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.8 as=4.8 pd=32.6 ps=32.6

* folded cascode, 40 uA top sources so a branch never starves with the nmos pair fully on
XMT1 fa ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.4 as=2.4 pd=16.6 ps=16.6
XMT2 fb ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.4 as=2.4 pd=16.6 ps=16.6
XMC1 mc vcp fa vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6
XMC2 st vcp fb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6
XMC3 mc vcn fc vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6
XMC4 st vcn fd vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6
XMB1 fc mc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6
XMB2 fd mc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6

* second stage, 80 uA; its gate sits near the mirror node mc for a small systematic offset
* Short, so its gate adds a third of the first cut's 21 fF to st: st and out set the pole
* pair that the WRITE nulling resistor brings down near the 25 uA crossover. W/L=24 keeps
* the gain at 72 dB or more at ff_hot (L=0.15 lost 7 dB there) and gives the READ follower
* 8 deg more than W/L=16.
XS2 out st vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL1 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.4 as=2.4 pd=16.6 ps=16.6
XL2 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.4 as=2.4 pd=16.6 ps=16.6

* write compensation, always in
* Between 2.5 and 25 uA the WRITE loop's zero is the hold capacitor's series resistor
* (rectifier); here the nulling resistor only needs to be small there. It follows M1's
* current through the output level: XRZN, gate on vdd, conducts while the output sits low
* (M1 above about 1 uA) and shorts most of XRW, leaving about 11 kOhm. Near the capture the
* output sits within 0.1 V of the comparator's ref, XRZN is off, and about 52 kOhm puts a
* zero near 24 MHz for the 5 to 15 MHz crossover at 30 to 250 nA. Kept at 128 fF: 200 fF
* raised the peak error to 3.3 mV and the walk to 28 ns. XRW at l=60 (with 1.35 kOhm on the
* hold capacitor) rang with the st/out pole pair at 2.5 uA on top of the hold capacitor's
* lead (schematic, ff with high passives); at l=90 that pair lost the 2.5 uA point even
* without the phase lead.
XRWA out zm vss sky130_fd_pr__res_high_po w=0.35 l=10
XRW zm zw vss sky130_fd_pr__res_high_po w=0.35 l=40
XRZN zw vdd zm vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.13 as=0.13 pd=1.46 ps=1.46
XCW zw st sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* read compensation, cut from the output and parked on nb while wrt is high so it
* neither loads the output in WRITE nor comes back discharged
XSO1 out wrtb ro vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.6 as=3.6 pd=24.6 ps=24.6
XSO2 out wrt ro vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=7.2 as=7.2 pd=48.6 ps=48.6
* 2.1 pF with about 1.6 kOhm: the second stage's higher gm lifts the follower's flat gain
* above its zero, so the resistor is shorter than the first cut's 2.1 kOhm (open output
* keeps 67 deg at ss_cold) and the capacitor larger (into 3 pF at least 63 deg at ff_hot)
XRR ro zr vss sky130_fd_pr__res_high_po w=1 l=3.5
XCR1 zr cr sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XCR2 zr cr sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XSR1 cr wrtb st vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.6 as=3.6 pd=24.6 ps=24.6
XSR2 cr wrt nb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6

* local inverter for the complement
XIN wrtb wrt vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XIP wrtb wrt vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6
.ends ota
