* rectifier: M1, hold capacitor, phase and reset switches
.subckt rectifier vdd vss vin inn out hold vth wi wg rs

* M1, plain pfet for a few pA off at ff_hot (7 pA at Vsg=0). W/L=12/0.25 needs 1.14 V of
* Vsg for 25 uA at ss_cold where 4/0.5 needed 1.34 V, which leaves room for the source
* resistor there: 25 uA with the gate near 0.14 V (ota gain about 70 dB). L=0.25 is the
* shortest with pA leakage; at 0.18 it leaks 0.35 nA at ff_hot.
XM1 hold gate m1s vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.5 as=3.5 pd=24.6 ps=24.6
* 10 kOhm flattens M1's transconductance between 2.5 and 25 uA for the WRITE loop. Nothing
* is drawn across it: its node's own capacitance already undoes the degeneration near
* 1/(10 kOhm x C), and the first cut's 20 fF lead there failed with the drawn 46 fF.
XRM1 vdd m1s vss sky130_fd_pr__res_high_po w=0.35 l=10

* hold capacitor, two 22.4 um units (one unit tops out near 30 um), reached through XRH
XCH1 hc vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCH2 hc vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
* The WRITE loop's zero for 2.5 to 25 uA sits on the hold capacitor: 2.3 kOhm in series with
* its 2 pF is a zero near 33 MHz, so above it M1 drives a resistor and the loop is one
* integrator (the OTA's). XCHP, 0.65 pF straight on hold, ends the phase lead near 140 MHz, so the
* loop gain keeps falling where the OTA's st/out pole pair rings (schematic, ff with high
* passives: 1.35 kOhm with 0.39 pF left a second unity crossing at 2.5 uA). The zero no longer rests on
* the OTA's small st node, which the drawn wiring loads. M1's current is near zero at the
* peak, so the held charge settles on both capacitors through XRH within a few ns.
XCHP hold vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18
XRH hold hc vss sky130_fd_pr__res_high_po w=1 l=6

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

* hold dummies on wg
* Both pull hold down when wg falls, against the WRITE loop's overshoot and M1's gate kick
* (about +2 mV). XDP's channel forms only then and only above |Vtp|, so it takes most at high
* levels, and XDN's channel from WRITE gives back most at low levels. Together they take about
* 2.2 mV off every level at tt. XDP alone would not do: per um of width it moves 0.3 V by
* 0.09 mV and 1.3 V by 0.32 mV (hold-dummy note).
XDP hold wg hold vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.5 as=1.5 pd=10.6 ps=10.6
XDN hold wg hold vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.9 as=0.9 pd=6.6 ps=6.6

* reset switch, plain and long because its leakage is droop. W=1.68 (four times the
* minimum) brings the 2.65 pF of hold capacitance from 1.3 V to within 1 mV of vth in the
* controller's 240 ns reset at ss_cold; at W=0.42 it stopped 43 to 58 mV high there and
* a following 0.3 V pulse was lost (reset-time note).
XRSN hold rs vth vss sky130_fd_pr__nfet_01v8 w=1.68 l=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XRSP hold rsb vth vdd sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.49 as=0.49 pd=3.94 ps=3.94

* local inverters for the complements
XI1N wib wi vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XI1P wib wi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6
XI2N wgb wg vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XI2P wgb wg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6
XI3N rsb rs vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6
XI3P rsb rs vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6
.ends rectifier
