# Hold dummies against the positive peak error

Every peak that the cell held read high. On the extracted cell the errors without mismatch
were +2.06 to +3.20 mV at tt, +2.17 to +3.27 mV at ss_cold and +1.73 to +2.51 mV at ff_hot
over the five amplitudes of the peak deck, rising with amplitude. Most of it is the WRITE
loop's overshoot at the peak, and M1's gate-drain overlap adds a positive step when wg falls
and XPU takes M1's gate to vdd. Each error met the 4 mV row, but the model's record, with
every error between +1.6 and +3.2 mV, had an rms error of 2.57 mV at tt against the
specification's 2 mV.

## Fix

Two dummy devices sit on hold, each with its gate on wg and its source and drain on hold:
XDP, a pfet_01v8 5/0.15 with its body on vdd, and XDN, an nfet_01v8 3/0.15 with its body on
vss. Both pull hold down when wg falls at the end of WRITE, by the same amount on every chip
(no trim). Their overlap capacitance gives a step that does not depend on the level. XDP's
channel forms only once wg is low and only while hold is above |Vtp|, so it takes more
charge at high levels. XDN's channel is there through WRITE and gives its electrons back to
hold when wg falls, most at low levels where vdd - hold - Vtn is largest. Together they
pull hold down by about 2.2 mV at every level at tt.

A PMOS alone does not give this shape. At 5 um its overlap moves hold by only 0.43 mV at
0.3 V (tt, schematic), where it has no channel, against 1.59 mV at 1.3 V. At 10 um it leaves
+1.16 mV at 0.3 V and -0.75 mV at 1.3 V at tt, and -2.24 mV at 1.3 V at ff_hot, where the
low |Vtp| and the 1.98 V swing make its channel charge largest. The two devices add almost
linearly: 5 and 3 um together came within 0.03 mV of the sum of their single runs at tt.

## Sizes tried

Schematic, `signoff sim signoff/ullpeak.toml peak --corner C --schematic --samples 0`, peak
error in mV at 0.3, 0.55, 0.8, 1.05 and 1.3 V. Both devices have L = 0.15 um.

| XDP W (um) | XDN W (um) | corner | errors (mV) |
|---|---|---|---|
| none | none | tt | +2.03 +2.14 +1.80 +1.96 +2.38 |
| 5 | none | tt | +1.60 +1.66 +1.19 +0.94 +0.79 |
| none | 5 | tt | -0.99 -0.55 -0.40 +0.15 +0.73 |
| none | 3 | tt | +0.24 +0.54 +0.50 +0.88 +1.39 |
| 5 | 3 | tt | -0.19 +0.06 -0.12 -0.13 -0.20 |
| 6 | 3 | tt | -0.28 -0.03 -0.24 -0.33 -0.50 |
| 7 | 3 | tt | -0.36 -0.13 -0.35 -0.52 -0.81 |
| 10 | none | tt | +1.16 +1.18 +0.59 -0.04 -0.75 |
| none | none | ss_cold | +2.17 +2.34 +1.82 +2.21 +2.49 |
| 5 | none | ss_cold | +1.83 +1.98 +1.41 +1.56 +1.34 |
| none | 3 | ss_cold | +0.88 +1.27 +0.97 +1.45 +1.73 |
| 5 | 3 | ss_cold | +0.54 +0.91 +0.57 +0.80 +0.59 |
| 6 | 3 | ss_cold | +0.47 +0.83 +0.49 +0.67 +0.38 |
| 10 | none | ss_cold | +1.49 +1.61 +1.01 +0.93 +0.24 |
| none | none | ff_hot | +1.75 +2.01 +1.88 +2.05 +2.25 |
| 5 | none | ff_hot | +1.15 +1.30 +0.83 +0.43 -0.03 |
| none | 3 | ff_hot | -0.81 -0.27 -0.07 +0.41 +0.86 |
| 5 | 3 | ff_hot | -1.38 -0.98 -1.10 -1.19 -1.41 |
| 6 | 3 | ff_hot | -1.49 -1.11 -1.30 -1.50 -1.85 |
| 10 | none | ff_hot | +0.56 +0.61 -0.18 -1.12 -2.24 |

The step grows with the wg swing and with lower thresholds: 1.6 mV at ss_cold, 2.2 mV at tt
and 3.2 mV at ff_hot for the kept sizes, while the error it cancels is smallest at ff_hot.
So ss_cold stays a little positive and ff_hot goes a little negative. None of the sizes
tried put the errors on both sides of zero at all three corners at once. Above 0.3 V the
extracted cell's errors sit 0.6 to 0.8 mV above the schematic's at tt and ss_cold, so the
sizes were chosen to spread the extracted errors about zero over the three corners: 5 and
3 um, which is flat near -0.1 mV at tt on the schematic.

## Drawing

XDN stands beside XRSN in the rectifier's NMOS row and XDP beside XRSP in its PMOS row, so
their sources and drains land on the shielded hold tracks that those rows already have, and
their gates on the wg tracks. XDP is one 5 um finger. With two fingers at L = 0.15 the gate
strap of the drawing script came 0.135 um from the first source stripe (met1 spacing, m1.2
and met1.2). The one-finger device makes the PMOS row 1 um taller, and the cell is now 80.5
by 241.9 um. `signoff run signoff/pdh.toml --only drc,lvs` passes both, with the devices
matched. The extraction adds 0.29 fF of wiring from hold to wg.

## Results on the extracted cell

From `signoff sim signoff/ullpeak.toml BENCH --corner C` on the extracted pdh with the
schematic bias tree, against the figures before the dummies (the README's extracted figures).

| row | limit | tt | ss_cold | ff_hot | before (tt, ss_cold, ff_hot) |
|---|---|---|---|---|---|
| peak error, worst of 10 mismatch samples | at most 4 mV | 0.78 mV | 1.60 mV | 1.73 mV | 3.30, 3.44, 2.63 mV |
| walk, run without mismatch | at most 30 ns | 7.9 ns | 12.3 ns | 6.1 ns | 6.6, 10.9, 5.2 ns |
| pair error | at most 4 mV | 0.81 mV | 1.57 mV | 1.03 mV | 3.30, 3.41, 2.64 mV |
| READ settling | at most 250 ns | 132 ns | 157 ns | 116 ns | 132, 157, 116 ns |
| READ follower phase margin | at least 55 deg | 75.2 deg | 100.2 deg | 62.4 deg | 75.2, 100.1, 62.4 deg |
| WRITE loop phase margin | at least 45 deg | 66.9 deg | 68.1 deg | 63.4 deg | 67.2, 68.9, 63.4 deg |
| droop | at most 100 mV/ms | | | 8.2 mV/ms | 5.1 mV/ms |
| supply current | at most 720 uA | 371 uA | | | 371 uA |
| misses of the whole circuit | 0 | 0 | 0 | 0 | 0, 0, 0 |
| tester peak error | at most 4 mV | 0.38 mV | 1.22 mV | 1.04 mV | |
| tester droop | at most 100 mV/ms | 2.7 mV/ms | 2.1 mV/ms | 8.4 mV/ms | |
| peak error at 250 ns (stretch) | at most 4 mV | 1.92 mV | 2.79 mV | 1.17 mV | 4.35, 4.54, 3.80 mV |

Peak errors without mismatch, in mV at 0.3, 0.55, 0.8, 1.05 and 1.3 V:

| corner | before | with the dummies |
|---|---|---|
| tt | +2.06 +2.73 +2.41 +2.66 +3.20 | -0.15 +0.67 +0.50 +0.59 +0.69 |
| ss_cold | +2.17 +2.91 +2.45 +2.90 +3.27 | +0.55 +1.49 +1.20 +1.51 +1.43 |
| ff_hot | +1.73 +1.96 +1.90 +2.18 +2.51 | -1.12 -0.97 -1.02 -0.97 -1.02 |

The 250 ns stretch row, which missed at tt and ss_cold before, is now met at every corner.
The model's agreement on peak error is 0.28, 0.27 and 0.33 mV at tt, ss_cold and ff_hot
(0.18, 0.23 and 0.25 mV before), from `signoff sim signoff/ullpeak.toml model --corner C`.
Its worst point is now the 0.3 V pulse at every corner, where the model reads 0.27 to
0.33 mV lower than the transistors.

A few figures moved the wrong way, all within their rows. The droop at ff_hot rose from 5.1
to 8.2 mV/ms with hold moving up, which fits XDP's junctions leaking from its n-well into
hold. The WRITE loop lost up to 0.8 deg at 25 uA, and at 30 nA at ff_hot it keeps 3.7 deg
(4.8 deg before; no row judges that point). The pk delay of the 0.3 V pulse grew by 1.3 to
1.4 ns at tt and ss_cold while the other pulses kept theirs, so the walk grew by as much.
Over the ten mismatch samples it now reaches 25.7 ns at tt and 29.7 ns at ss_cold (18.5 and
25.3 ns before). The row judges the run without mismatch (12.3 ns at ss_cold), so it is
met, but the worst sample is now within 0.4 ns of 30 ns. On the schematic at ss_cold the 0.3 V pulse's delay grows by 0.95 ns with both
devices, 0.37 ns with XDP alone and 0.79 ns with XDN alone. A likely cause, not checked
further, is the mirror of the wanted step: when wg rises at the start of WRITE, both devices
lift hold above vth, so the smallest pulse is captured from a higher start.

The model's record was run at tt from the fit of `signoff sim signoff/ullpeak.toml model
--corner tt`, with `python3 benches/record.py --fit pdh_fit.txt --pulses 4000 --spell-ms 1`.
The full record (10,000 pulses and a 100 ms quiet spell) stopped at Icarus's 4 GB limit
after about 5,000 pulses, with the 100 ms spell and with a 1 ms one. Over the 4,000 pulses
the rms error is 0.58 mV and the largest error 0.76 mV, against 2.58 and 3.19 mV from the
fit of the cell before the dummies on the same record. Both runs count one spurious read,
the same one (cell 0 read at 0.39 V at 316.5 us), so it does not come from the dummies.

At the crossing that stood open, ss at 1.62 V and 85 C (`signoff sim signoff/ullpeak.toml
peak --corner ss_cold --at temp=85 -j 1`), the peak error over ten mismatch samples is now
1.62 to 1.75 mV (3.78 to 4.01 mV before), and the walk is 19.1 ns without mismatch and 11.2
to 29.4 ns over the samples (17.3 ns and 12.7 to 26.6 ns before).
