# Hold capacitor not reset in time at ss_cold

With the WRITE loop's zero moved onto the hold capacitor (XRH, XCHP), the hold node carries
2.65 pF instead of 2 pF. On the drawn cell at ss_cold, bench pair lost the 0.3 V pulse at
7 us and the second of the two 1.3 V pulses (pair.misses = 3). The cell freed at 3.65 us
had been reset for the controller's 240 ns (12 clocks), but its hold node had only come
down from 1.30 V to 0.308 V, above the next 0.3 V peak, so nothing was captured. The
schematic stopped at 0.293 V, just under that peak, and passed by luck.

Cause: the reset switch was the minimum W = 0.42 um at L = 1 um. At ss_cold its NMOS is
about 25 kOhm near vth, a time constant of about 65 ns on 2.65 pF, so 240 ns is under four
time constants.

Fix: XRSN and XRSP are W = 1.68 um (L = 1 um kept for leakage), about 17 ns, so the reset
ends within 1 mV of vth. Pair at ss_cold on the drawn cell: 3.41 mV, no misses; top at
ss_cold no misses; droop at ff_hot 5.09 mV/ms (was 5.26), all from signoff sim on the
extracted pdh.
