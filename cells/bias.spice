* Bias mirror tree, every branch built from one nfet unit of about 1 uA
.subckt bias vdd vss ibias ota0 ota1 tail0 tail1 ref0 ref1
* vdd is not used inside, since every output only sinks.

* input diode, ten units
* L=8 holds every output within 4% over its swing. W/L=0.5 at 1 uA still gives 95% of the
* tail current at 0.13 V, where the comparator leaves its tail at ss_cold.
XD0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD3 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD4 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD5 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD6 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD7 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD8 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD9 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OTA 0 bias, ten units
XO0_0 ota0 ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO0_1 ota0 ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO0_2 ota0 ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO0_3 ota0 ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO0_4 ota0 ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO0_5 ota0 ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO0_6 ota0 ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO0_7 ota0 ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO0_8 ota0 ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO0_9 ota0 ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OTA 1 bias, ten units
XO1_0 ota1 ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO1_1 ota1 ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO1_2 ota1 ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO1_3 ota1 ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO1_4 ota1 ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO1_5 ota1 ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO1_6 ota1 ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO1_7 ota1 ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO1_8 ota1 ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO1_9 ota1 ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* comparator 0 tail, three units
* 3 uA brings pk about 5.5 ns after vg crosses ref at 20 V/us.
XT0_0 tail0 ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT0_1 tail0 ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT0_2 tail0 ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* comparator 1 tail, three units
XT1_0 tail1 ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1_1 tail1 ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT1_2 tail1 ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica current 0, three units in series
* The stack gives 0.31 uA, a little under a third of a unit.
XR0_0 ref0 ibias ref0_upper vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR0_1 ref0_upper ibias ref0_lower vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR0_2 ref0_lower ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica current 1, three units in series
XR1_0 ref1 ibias ref1_upper vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR1_1 ref1_upper ibias ref1_lower vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR1_2 ref1_lower ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
