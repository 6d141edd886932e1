# WRITE loop phase margin and the M1 degeneration

With M1 connected straight to vdd, the WRITE loop's crossover moved by a factor of six
between 2.5 uA and 25 uA of M1 current, because M1 goes from weak to strong inversion. No
placement of the compensation zero gave 45 degrees at both ends (best seen: 37 and 22 degrees).

M1 now has a 10 kOhm res_high_po in its source. It drops 0.25 V at 25 uA and flattens the
loop's transconductance to about a factor of two over that range. The zero can then sit
below the low-current crossover without pushing the high-current crossover into the OTA's
own parasitic poles. The resistor is outside the hold path, so it adds nothing to droop or
to the held error.

## M1 current at ss_cold

At ss_cold M1 with its 10 kOhm degeneration cannot source the 25 uA that the WRITE-loop
bench asks for: the OTA output runs into its low rail and the bench's operating point does
not exist, so row write_loop_phase_margin has no value there. Wider M1 devices with less
degeneration were tried (W = 6 and 8 um with 2.5 to 10 kOhm). Each one that reaches 25 uA
at ss_cold drops the 25 uA margin at tt to 31 to 42 degrees, and below zero with 3 to
4 kOhm, because M1's transconductance at 25 uA comes back. The 500 ns pulses need at most
about 7 uA, so the cell keeps W = 4 um and 10 kOhm and the row stays open at ss_cold.
