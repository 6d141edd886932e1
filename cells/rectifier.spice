* rectifier: M1, hold capacitor, phase and reset switches
.subckt rectifier vdd vss vin inn out hold vth wi wg rs

* M1, plain pfet for a few pA off at ff_hot (7 pA at Vsg=0). W/L=12/0.25 needs 1.14 V of
* Vsg for 25 uA at ss_cold where 4/0.5 needed 1.34 V, which leaves room for the source
* resistor there: 25 uA with the gate near 0.14 V (ota gain about 70 dB). L=0.25 is the
* shortest with pA leakage; at 0.18 it leaks 0.35 nA at ff_hot.
XM1 hold gate m1s vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.5 as=3.5 pd=24.6 ps=24.6
* 10 kOhm flattens M1's transconductance between 2.5 and 25 uA for the WRITE loop
XRM1 vdd m1s vss sky130_fd_pr__res_high_po w=0.35 l=10
* 20 fF across the source resistor: a lead near 800 MHz that only the high currents see
* (gm R well above one), 6 deg more at 25 uA; it leaves the capture region alone
XCS m1s vdd sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* hold capacitor, two 22.4 um units (one unit tops out near 30 um)
XCH1 hold vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCH2 hold vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* input switch, lvt so it conducts mid-range at ss_cold
XWIN inn wi vin vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.6 as=0.6 pd=4.6 ps=4.6
XWIP inn wib vin vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.2 as=1.2 pd=8.6 ps=8.6

* feedback switch, closed in READ
XFBN inn wib out vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.6 as=0.6 pd=4.6 ps=4.6
XFBP inn wi out vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.2 as=1.2 pd=8.6 ps=8.6

* gate switch and M1 gate pull-up
XWGN gate wg out vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
XWGP gate wgb out vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.6 as=0.6 pd=4.6 ps=4.6
XPU gate wg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.13 as=0.13 pd=1.46 ps=1.46

* reset switch, plain and long because its leakage is droop
XRSN hold rs vth vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46
XRSP hold rsb vth vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46

* local inverters for the complements
XI1N wib wi vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XI1P wib wi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6
XI2N wgb wg vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XI2P wgb wg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6
XI3N rsb rs vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XI3P rsb rs vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6
.ends rectifier
