* Small hierarchical pdh for the loop-break tests of benches/loopgain.py: an OTA whose
* input ports reach only the gates of one nmos and one pmos device each, a rectifier that
* uses hold and inn only as drains, sources and plates, and estimated wire loads.
.subckt ota vdd vss inp inn out ib wrt
XNT tn ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6
XN1 fa inn tn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.4 as=2.4 pd=16.6 ps=16.6
XN2 fb inp tn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.4 as=2.4 pd=16.6 ps=16.6
XPT tp ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.4 as=2.4 pd=16.6 ps=16.6
XP1 fc inn tp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.8 as=4.8 pd=32.6 ps=32.6
XP2 fd inp tp vdd sky130_fd_pr__pfet_01v8_lvt
+ w=16 l=0.5 ad=4.8 as=4.8 pd=32.6 ps=32.6
XS2 out fb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.4 as=2.4 pd=16.6 ps=16.6
XL1 out ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.4 as=2.4 pd=16.6 ps=16.6
XSO out wrt ro vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.6 as=3.6 pd=24.6 ps=24.6
.ends ota

.subckt rectifier vdd vss vin inn out hold wi
XM1 hold gate m1s vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.2 as=1.2 pd=8.6 ps=8.6
XRM1 vdd m1s vss sky130_fd_pr__res_high_po w=0.35 l=10
XCH1 hold vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XWIN inn wi vin vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.6 as=0.6 pd=4.6 ps=4.6
XFBN inn wi out vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.6 as=0.6 pd=4.6 ps=4.6
XWGN gate wi out vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6
XRSN hold wi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.13 as=0.13 pd=1.46 ps=1.46
.ends rectifier

.subckt pdh vdd vss vin pdd_out wi ib
xota vdd vss hold inn out ib wi ota
xrect vdd vss vin inn out hold wi rectifier
XOS out wi pdd_out vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
cwhold hold vss 10f
cwout out vss 15f
cwinn inn vss 10f
.ends pdh
