# OTA oscillated in WRITE above 1.1 V of input

The first OTA took its PMOS cascode gate (vcp) from a weak plain pfet_01v8 diode. That
diode's 1.3 V of gate drive left the top folding nodes near 0.9 V, so the NMOS input pair
ran out of drain headroom once the common mode passed about 1.1 V. In the peak bench the
1.05 V and 1.3 V pulses made the WRITE loop ring at about 50 MHz on their rising edge and
pk toggled before the peak.

The vcp diode is now a weak pfet_01v8_lvt, which puts the folding nodes near 1.55 V and keeps
the NMOS pair saturated up to a 1.35 V common mode.
