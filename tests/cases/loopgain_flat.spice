* Flat pdh as Magic's extraction of loopgain_hier.spice would give it: the schematic's port
* order and pdh-level net names, inner nets as xota_tn, each OTA input device drawn as two
* fingers, MIM plates first, and capacitance on the wires (some of it between hold and the
* OTA's inner nets, which stays on hold when the gates move).
.subckt pdh vdd vss vin pdd_out wi ib
X0 xota_tn ib vss vss sky130_fd_pr__nfet_01v8 ad=1.2 pd=8.6 as=1.2 ps=8.6 w=4 l=1
X1 xota_fa inn xota_tn vss sky130_fd_pr__nfet_01v8_lvt ad=1.2 pd=8.6 as=0.6 ps=4.3 w=4 l=0.5
X2 xota_tn inn xota_fa vss sky130_fd_pr__nfet_01v8_lvt ad=0.6 pd=4.3 as=1.2 ps=8.6 w=4 l=0.5
X3 xota_fb hold xota_tn vss sky130_fd_pr__nfet_01v8_lvt ad=1.2 pd=8.6 as=0.6 ps=4.3 w=4 l=0.5
X4 xota_tn hold xota_fb vss sky130_fd_pr__nfet_01v8_lvt ad=0.6 pd=4.3 as=1.2 ps=8.6 w=4 l=0.5
X5 xota_tp ib vdd vdd sky130_fd_pr__pfet_01v8 ad=2.4 pd=16.6 as=2.4 ps=16.6 w=8 l=1
X6 xota_fc inn xota_tp vdd sky130_fd_pr__pfet_01v8_lvt ad=2.4 pd=16.6 as=1.2 ps=8.3 w=8 l=0.5
X7 xota_tp inn xota_fc vdd sky130_fd_pr__pfet_01v8_lvt ad=1.2 pd=8.3 as=2.4 ps=16.6 w=8 l=0.5
X8 xota_fd hold xota_tp vdd sky130_fd_pr__pfet_01v8_lvt ad=2.4 pd=16.6 as=1.2 ps=8.3 w=8 l=0.5
X9 xota_tp hold xota_fd vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=1.2 pd=8.3 as=2.4 ps=16.6 w=8 l=0.5
X10 out xota_fb vss vss sky130_fd_pr__nfet_01v8 ad=2.4 pd=16.6 as=2.4 ps=16.6 w=8 l=0.5
X11 out ib vdd vdd sky130_fd_pr__pfet_01v8 ad=2.4 pd=16.6 as=2.4 ps=16.6 w=8 l=1
X12 out wi xota_ro vss sky130_fd_pr__nfet_01v8_lvt ad=3.6 pd=24.6 as=3.6 ps=24.6 w=12 l=0.5
X13 hold xrect_gate xrect_m1s vdd sky130_fd_pr__pfet_01v8 ad=1.2 pd=8.6 as=1.2 ps=8.6 w=4 l=0.5
X14 vdd xrect_m1s vss sky130_fd_pr__res_high_po w=0.35 l=10
X15 hold vss sky130_fd_pr__cap_mim_m3_1 l=22.4 w=22.4
X16 inn wi vin vss sky130_fd_pr__nfet_01v8_lvt ad=0.6 pd=4.6 as=0.6 ps=4.6 w=2 l=0.5
X17 inn wi out vss sky130_fd_pr__nfet_01v8_lvt ad=0.6 pd=4.6 as=0.6 ps=4.6 w=2 l=0.5
X18 xrect_gate wi out vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.5
X19 hold wi vss vss sky130_fd_pr__nfet_01v8 ad=0.13 pd=1.46 as=0.13 ps=1.46 w=0.42 l=1
X20 out wi pdd_out vss sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.35
C0 hold vss 8.21f
C1 hold xota_tn 0.28f
C2 hold xota_fb 0.31f
C3 inn vss 6.05f
C4 inn out 0.42f
C5 out vss 12.7f
C6 xota_tp hold 0.19f
.ends
