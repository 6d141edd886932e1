# READ follower lost margin with its output open after the second-stage change

Shortening the second stage to 6/0.25 for the WRITE loop raised the READ follower's margin
into 3 pF (64 degrees at ff_hot), but with the output switch open, as a held cell waits in
the FIFO, the margin at ss_cold and 0.8 V fell from 60 to 25 degrees at a 590 MHz crossing.

Cause: above the READ Miller zero the follower's loop gain is about gm1 (R_null - 1/gm2).
The new second stage has more gm2, which lifted that flat gain from about +2.5 to +3.5 dB at
ss_cold, where the first stage's gm and the poly resistor are highest, and moved the unity
crossing out to where the stage's own poles take the phase. A capacitor on the READ
branch's st side did not help.

Fix: the READ nulling resistor is shorter (res_high_po 1 x 3.5, about 1.6 kOhm, was 1 x 5)
and the READ capacitor larger (two 23 x 23 um units, 2.1 pF, were 20 x 20) so the margin
into 3 pF holds: open output at least 66.9 degrees, into 3 pF at least 63.4 degrees,
settling 126 to 159 ns (three corners). The follower bench now prints the open-output
margin beside its row.
