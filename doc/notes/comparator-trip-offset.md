# pk fired 55 ns before the smallest peak at ff_hot

With M1 at 12/0.25 and its replica scaled to match, the peak bench at ff_hot showed the
0.3 V pulse's pk 55 ns before its true peak while the larger pulses fired 12 ns after
theirs. The hold node tracked the input to within 1 mV, but pk rose when the OTA output was
still 68 mV below ref.

Cause: the comparator's DC trip point. The output inverter trips when stage has fallen
0.3 to 0.6 V below vdd, well above stage's balanced level (vdd less a plain mirror
diode's Vsg), so pk rises before vg reaches ref; the first cut already tripped 10 to 13 mV
early. The shorter replica puts ref near 1.56 V at ff_hot, the input pair's drains then
sit only about 13 mV above its tail, and the early trip grew to 90 mV, several times the
M1 current that ref stands for.

Fix: the mirror load XC/XD is pfet_01v8_lvt (same 1/1 size). The balanced stage level
rises to near the inverter's trip point and the pair keeps its drain headroom; the DC trip
offset is 1 to 4 mV at every corner. Delay stays near 5.8 ns; with pk high the comparator
draws up to 9.5 uA at ff_hot (ref near 1.59 V holds stage at about 1.0 V on the long
inverter nfet), 5.8 uA before.
