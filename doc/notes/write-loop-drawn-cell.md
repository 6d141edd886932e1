# The WRITE loop lost its margin on the first drawing of pdh

On the extracted pdh of the first drawing the WRITE loop had 16.3, 13.7, 23.4 and 7.9 degrees
at 25, 2.5, 0.25 and 0.03 uA at tt (schematic 62.6, 60.3, 44.8, 16.8), and the peak error
at tt without mismatch rose from 2.55 to 3.87 mV (6.15 mV at 250 ns). The READ follower and
settling held.

Cause: drawn wire capacitance on the nodes that the fourth attempt's compensation rested on.
The first drawing routes every net on long channel tracks (out 173 fF, hold 193 fF, inn
129 fF, st 85 fF, the folded nodes 65 to 78 fF each, M1's source 46 fF, the READ network
about 130 fF). Keeping one group of extracted capacitors at a time at tt:

- M1's source (46 fF): -61 and -33 degrees at 25 and 2.5 uA. With the 20 fF lead capacitor
  across the 10 kOhm source resistor, the degeneration is gone above about 250 MHz and the
  loop gain there rises into the OTA's poles.
- out, and the folded-cascode nodes with the mirror node: about 30 degrees lost each at
  25 and 2.5 uA.
- The READ network (parked in WRITE): -5 degrees at 2.5 uA.
- The zero itself: 30 kOhm of nulling resistance against st, so the pole at 1/(Rz C_st)
  came down to the 25 uA crossover as st was loaded.

Scaling every capacitor by 0.5 still left 30, 27 and 32 degrees.

Fix (write-loop note, attempt 7): XCS removed. The zero for 2.5 to 25 uA moved from the
OTA's nulling resistor onto the hold capacitor: 2.33 kOhm (XRH) in series with its 2 pF,
and 0.65 pF (XCHP) straight on hold to end the phase lead. The nulling resistor in the OTA is now
11 kOhm above about 1 uA and 52 kOhm in the capture region. With the first drawing's
capacitors scaled by 0.5 the row figure is 56.4, 60.1 and 50.7 degrees (tt, ss_cold,
ff_hot), and with the full first-drawing capacitance 45.2, 47.3 and 36.4 degrees, so the
redrawn cell still has to roughly halve the wiring on out, st, the folded nodes, M1's
source and the READ network. The capture region on the scaled netlist keeps 24 to 30
degrees at 0.25 uA and 0 to 10 degrees at 30 nA.

Result on the redrawn cell (pdh-layout wire-capacitance note), with the reset switch of the
reset-time note, from `signoff sim signoff/ullpeak.toml writeloop --corner C` on the
extracted pdh (25 / 2.5 / 0.25 / 0.03 uA, degrees):

| corner | 25 uA | 2.5 uA | 0.25 uA | 0.03 uA | row |
|---|---|---|---|---|---|
| tt | 67.2 | 74.6 | 33.8 | 10.7 | 67.2 |
| ss_cold | 68.9 | 72.6 | 34.3 | 11.3 | 68.9 |
| ff_hot | 63.4 | 70.3 | 27.6 | 4.8 | 63.4 |

The capture region stays weak (4.8 degrees at 30 nA at ff_hot). No row judges it; the peak
error, which it drives, is 2.6 to 3.4 mV over the corners with mismatch on the same cell.
