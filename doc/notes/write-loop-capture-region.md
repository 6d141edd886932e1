# WRITE loop margin negative at the foot of the capture region

Bench writeloop prints the WRITE loop's phase margin at 0.25 and 0.03 uA of M1 current
with its input at 0.8 V, and no row judges those two. The same decks were run once outside
CI with the input or the current changed: the writeloop decks of the CI run of commit
e2ae7b2 (extracted pdh, schematic bias, signoff's start-up file), with
`benches/loopgain.py`'s phase_margin on their output (degrees):

| corner | 0.03 uA, 0.8 V | 0.03 uA, 0.3 V | 3 nA, 0.8 V |
|---|---|---|---|
| tt | 9.7 | 7.8 | -9.5 |
| ss_cold | 10.4 | 10.0 | -6.8 |
| ff_hot | 3.7 | -12.3 | -7.7 |
| ss_hot | 11.2 | 9.7 | -3.0 |
| ff_cold | 7.6 | 1.9 | -12.6 |

The first column agrees with the CI run. The margin is negative at 0.03 uA with a 0.3 V
input at ff_hot and at 3 nA at every corner.

## Cause

Both changes lower the loop's crossover, and its margin with it: from 3.2 to 4.8 MHz at
0.03 uA with a 0.8 V input, to 2.2 to 3.2 MHz with a 0.3 V input and 1.1 to 1.8 MHz at
3 nA. Which pole or zero sets the phase there is not yet found.

## Fix

None yet. No row judges the margin, and the README and datasheet give it. The peak
error that this region drives meets row peak_error at every corner; for the stretch row see
the stretch-tail-arm note.
