# A large WRITE nulling resistor makes the OTA ring near 250 MHz

To lower the WRITE zero for the capture region, the nulling resistor in series with the
128 fF Miller capacitor was raised from 57 kOhm. Somewhere between 60 and 100 kOhm,
depending on M1 and the corner, the loop at 25 uA lost its margin abruptly, from near 50
degrees to below zero, and the first bench, which read the phase at the first unity
crossing only, could miss such a second crossing.

Cause: above the Miller zero the OTA is the second stage closed through the resistor onto
st. The node capacitances of st (C1, about 30 fF, two thirds of it the second stage's gate)
and of the output (C2, about 70 fF) then give a pole pair at
w0^2 = gm2/(Rz C1 C2) whose real part, (1/C1 + 1/C2)/(2 Rz), shrinks as Rz grows. With
57 kOhm the pair sat near 220 MHz with a damping near 0.2, and the OTA's gain rose by 2 to
3 dB there; the loop gain at 25 uA, flat at gm1 Rz gm_M1/(w C_H) above the zero, crossed
0 dB twice. A capacitor across the resistor, or on the node between resistor and
capacitor, made it worse.

Fix: the resistor is switched by M1's current (30 kOhm in series with 60 kOhm that an
nfet with its gate on vdd shorts while M1 carries more than about 1 uA), the second stage
is 6/0.25 instead of 8/0.5 (less gate on st), and both loop benches read the worse of the
first and the last unity crossing. The pole pair still sets the ceiling: a 90 kOhm switched
part lost the 2.5 uA point at ff with high resistors (WRITE loop note).
