* Peak-found comparator, pk high while vg is above the replica level ref
.subckt comparator vdd vss vg tail ref pk

* replica of M1, ten units of twice M1's width at M1's length (24/0.25)
* With 0.3 uA from the bias tree, ref sits where one M1 carries 15 nA. Half of the first
* cut's 30 nA moves the 0.3 V pulse's pk from before its peak to beside the larger ones
* and halves its spread under mismatch. M1's source resistor drops 0.15 mV at that
* current, so the replica leaves it out.
XR0 ref ref vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.25 ad=7 as=7 pd=48.6 ps=48.6
XR1 ref ref vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.25 ad=7 as=7 pd=48.6 ps=48.6
XR2 ref ref vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.25 ad=7 as=7 pd=48.6 ps=48.6
XR3 ref ref vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.25 ad=7 as=7 pd=48.6 ps=48.6
XR4 ref ref vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.25 ad=7 as=7 pd=48.6 ps=48.6
XR5 ref ref vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.25 ad=7 as=7 pd=48.6 ps=48.6
XR6 ref ref vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.25 ad=7 as=7 pd=48.6 ps=48.6
XR7 ref ref vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.25 ad=7 as=7 pd=48.6 ps=48.6
XR8 ref ref vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.25 ad=7 as=7 pd=48.6 ps=48.6
XR9 ref ref vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.25 ad=7 as=7 pd=48.6 ps=48.6

* input pair
* LVT because ref falls to 0.91 V at ss_cold. W=6 keeps the tail near 0.3 V there,
* and a wider vg device would kick the OTA output harder when stage falls.
XA mirror ref tail vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB stage vg tail vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* mirror load, small to keep stage light
* LVT so the balanced stage level sits near the output inverter's trip point and the pair
* keeps its drain headroom with ref near 1.5 V at ff_hot: the trip offset is 1 to 4 mV at
* every corner, against 10 to 90 mV with plain devices (early pk for small pulses).
XC mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD stage mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverter
* The LVT PMOS trips pk after stage has fallen only 0.3 to 0.6 V below vdd. The NMOS is
* long because stage rests at up to 1.0 V (ff_hot, ref near 1.59 V) while pk is high; the
* comparator then draws 9.5 uA there, 3.3 to 3.7 uA at tt and ss_cold.
XP pk stage vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN pk stage vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
