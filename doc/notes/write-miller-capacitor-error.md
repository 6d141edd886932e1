# A larger WRITE Miller capacitor raised the peak error

With the first cut's WRITE compensation (128 fF and about 57 kOhm) the 25 uA point had
42 degrees. A larger Miller capacitor (392 fF and 648 fF, with a shorter resistor for the
same zero) gave 55 to 67 degrees at 25 and 2.5 uA, but the peak bench then held the pulses
higher: the largest error without mismatch went from 2.6 mV to 4.5 to 4.8 mV (392 fF) and
6.6 to 12.4 mV (648 fF, with wider M1 devices), at every amplitude.

Cause: near the peak M1's current falls to nothing and the loop lags; the held error grows
as (n UT / wT)^(2/3) with the WRITE integrator's unity gain wT = gm1/Cc (design review
DR4). A three times larger capacitor costs about twice the error.

Fix: the capacitor stays at 128 fF (wT near 225 MHz), and the margin at 25 uA comes from a
nulling resistor that follows M1's current and a small lead across M1's source resistor;
see the WRITE loop note and the nulling pole pair note.
