# An LVT M1 leaks while the cell is armed

M1 with its 10 kOhm source resistor could not source 25 uA at ss_cold, so an LVT M1 fed
through a plain pfet switch in its source (on in WRITE, off in hold) was tried, the switch
keeping the hold droop with the plain device. Its DC curves ruled it out before it was
placed in the cell: a 4/0.5 pfet_01v8_lvt carries 66 nA at ff_hot with its gate at its
source (Vsg = 0, 1.2 V of Vds), 2 nA at L = 2, and its 30 nA point lies at Vsg = -0.02 V.

In WRITE the switch is on, and an armed cell waiting on the baseline rests with the OTA
output at vdd, so M1's gate is at its source. The leakage then charges C_H by 33 mV/us
(1 mV/us at L = 2): 2.7 V (82 mV) between two of the controller's refresh pulses, 82 us
apart, against the 50 mV between vth and the smallest pulse. The comparator's replica
would also have to sit above vdd at ff_hot to mark 30 nA.

Fix: M1 stays plain and gets its headroom from its shape, 12/0.25 instead of 4/0.5
(1.14 V of Vsg for 25 uA at ss_cold instead of 1.34 V, 8 pA off at ff_hot); see the WRITE
loop note.
