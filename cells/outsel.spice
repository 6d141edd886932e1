* Output select switch from the cell's OTA output onto pdd_out
.subckt outsel vdd vss in out os

* local select drivers
* Sized for edges well under 1 ns on the 50 fF of switch gates.
XAN select_n os vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAP select_n os vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN select select_n vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBP select select_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* transmission gate
* LVT on both sides because near 0.9 V at ss_cold neither plain device turns on. N6/P12
* gives about 1.5 kOhm at the worst level there, against 2 kOhm allowed.
XN in select out vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP in select_n out vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends
