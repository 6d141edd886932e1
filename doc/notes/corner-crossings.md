# Corner crossings

Each block's shortest bench, and the peak bench without mismatch, was run once outside CI at
four crossings of the specification's ranges. Two are signoff crossings, `signoff sim
signoff/ullpeak.toml BENCH -j 1` (peak with `--samples 0`): ss at 1.62 V and 85 C
(`--corner ss_cold --at temp=85`) and ff at 1.62 V and 85 C (`--corner ff_hot --at
vdd=1.62`). The configuration's corners tie the resistors and capacitors to the process
corner (ss_cold high, ff_hot low), so the passives crossed against the transistors were
hand-assembled from the folders of those runs: ss, 1.62 V, -20 C with the kit's
`parameters_res_low`, `parameters_cap_low` and `rescap/res_low__cap_low` files (the ss
1.62 V, 85 C deck with `.temp -20` and those include lines), and ff, 1.98 V, 85 C with the
high ones (the ff 1.62 V, 85 C deck with `vdd=1.98`). A plain deck is the folder's `run.sp`
with those lines swapped, run by ngspice with signoff's start-up file and measured by the
bench's `post` command or its printed figures; WRITE loop and follower are the folder's
`header.spice` swapped the same way and `python3 benches/loopgain.py write|follower
--netlist cells.spice --header H --dir D`. Those figures were measured with the project's
scripts but not judged by signoff. The same loopgain.py call on the unswapped header gives
signoff's 69.81 degrees, and the schematic blocks give the previous table's figures to the
last digit.

## Current design: extracted pdh with its hold dummies

Since the hold dummies (hold-dummy note) only the crossing that stood open was run again, ss
at 1.62 V and 85 C (`signoff sim signoff/ullpeak.toml peak --corner ss_cold --at temp=85 -j
1`, extracted pdh): the peak error over ten mismatch samples is 1.62 to 1.75 mV, against
3.78 to 4.01 mV before, so that crossing now holds its row. The walk there is 19.1 ns without
mismatch and 11.2 to 29.4 ns over the samples. The other three crossings, and every other
bench at the crossings, were not run again with the dummies; the table below is the design
before them.

## Extracted pdh before the hold dummies

Design of commit 0974d81: the WRITE loop's zero on the hold capacitor (write-loop note,
attempt 7), the reset switch four times wider (reset-time note), and pdh drawn
(layout/pdh.tcl). Every bench that holds pdh (peak, pair, settle, droop, writeloop,
follower) simulated its extracted netlist (`make layout`, `signoff extract signoff/pdh.toml
pdh`, capacitance only); ota, comparator, outsel and bias are their schematics in their
own benches. Pair ran at the two signoff crossings only.

| bench | ss, 1.62 V, 85 C | ff, 1.62 V, 85 C | ss, passives low | ff, passives high |
|---|---|---|---|---|
| peak error (no mismatch) | 3.86 mV | 3.12 mV | 3.38 mV | 2.54 mV |
| peak error, 10 mismatch samples | 3.78 to **4.01 mV** | 3.05 to 3.30 mV | 3.33 to 3.52 mV | 2.49 to 2.65 mV |
| peak error at 250 ns (stretch row) | **5.61 mV** | **4.73 mV** | **4.69 mV** | **4.45 mV** |
| walk (no mismatch) | 17.3 ns | 6.9 ns | 6.4 ns | 16.7 ns |
| walk, 10 mismatch samples | 12.7 to 26.6 ns | 4.5 to 13.5 ns | 6.5 to 17.0 ns | 13.0 to 23.4 ns |
| pair error | 3.96 mV, no misses | 3.24 mV, no misses | not run | not run |
| settle | 144 ns | 127 ns | 134 ns | 111 ns |
| follower margin into 3 pF | 87.7 deg | 71.7 deg | 88.9 deg | 74.7 deg |
| follower margin, output open | 104.0 deg | 94.2 deg | 89.2 deg | 94.9 deg |
| WRITE loop margin (row: 25 and 2.5 uA) | 69.8 deg | 63.5 deg | 56.8 deg | 69.8 deg |
| WRITE loop at 25 / 2.5 / 0.25 / 0.03 uA | 69.8 / 76.9 / 36.0 / 12.1 | 63.5 / 65.6 / 26.3 / 5.6 | 63.7 / 56.8 / 22.9 / 5.6 | 69.8 / 77.1 / 41.0 / 11.4 |
| droop | 2.09 mV/ms | 4.23 mV/ms | 1.88 mV/ms | 4.08 mV/ms |
| comparator delay (supply, pk high) | 5.9 ns (3.5 uA) | 5.1 ns (4.5 uA) | 5.8 ns (3.3 uA) | 5.8 ns (9.5 uA) |
| outsel on resistance | 1071 Ohm | 706 Ohm | 1488 Ohm | 466 Ohm |
| bias output spread (ota / tail / ref) | 1.7 / 4.0 / 1.3 % | 1.8 / 4.0 / 1.3 % | 2.4 / 4.0 / 1.7 % | 1.8 / 4.0 / 1.3 % |
| ota DC gain, worst common mode | 67.3 dB | 68.6 dB | 75.7 dB | 72.9 dB |

Figures in bold are over their row's bar.

Peak error misses its row at ss, 1.62 V, 85 C with mismatch: 4.0147 mV in sample 1 (seed 1)
against at most 4 mV, one of ten samples outside (sample 7 gives 3.998 mV), both on the
1.3 V pulse. Without mismatch it is 3.86 mV there, against 3.32 mV for the previous design's
schematic and 3.09 mV for attempt 7's schematic (write-loop note). The mismatch samples
were run because the figure without mismatch came that close, with `signoff sim
signoff/ullpeak.toml peak --corner ss_cold --at temp=85 -j 2` (and `--corner ff_hot --at
vdd=1.62`); the passives crossings took the same ten sample decks (seeds 1 to 10) and the
250 ns deck, hand-assembled as above.

The 250 ns stretch row (printed, gates nothing) is over 4 mV at all four crossings, from
4.45 to 5.61 mV; the previous design had 5.5 mV at ss, 1.62 V, 85 C.

Every other row holds at every crossing: pair, settle, follower, WRITE loop, droop and walk.
Close to their bars: pair at ss, 1.62 V, 85 C (3.96 mV against 4 mV) and walk over the
mismatch samples there (26.6 ns against 30 ns; 17.3 ns without mismatch, the previous
design's schematic had 8.3 ns). The WRITE loop holds at least 56.8 degrees (ss with low
passives, 2.5 uA); its capture region has 5.6 degrees left at 30 nA at ff with 1.62 V and at
ss with low passives. The follower with its output open at ss with low passives crosses
unity at 222 MHz at the 0.8 V level (89.2 degrees), against 18 and 34 MHz at 0.3 and 1.3 V.
The schematic blocks (comparator, outsel, bias, ota) give the same figures as in the previous
table; the OTA's DC gain at the 85 C, 1.62 V crossings is still below the architecture's
70 dB budget (67.3 and 68.6 dB) without a row failing.

## Previous design: schematic of the fourth WRITE-loop attempt

Every block from its schematic, pdh not yet drawn, the WRITE loop as of the fourth attempt
(write-loop note):

| bench | ss, 1.62 V, 85 C | ff, 1.62 V, 85 C | ss, passives low | ff, passives high |
|---|---|---|---|---|
| peak error (no mismatch) | 3.32 mV | 2.78 mV | 2.61 mV | 2.56 mV |
| walk | 8.3 ns | 3.8 ns | 5.4 ns | 5.0 ns |
| settle | 148 ns | 136 ns | 138 ns | 124 ns |
| follower margin into 3 pF | 86.2 deg | 71.6 deg | 85.6 deg | 75.9 deg |
| follower margin, output open | 102.9 deg | 94.7 deg | 108.6 deg | 96.1 deg |
| WRITE loop margin (row: 25 and 2.5 uA) | 62.1 deg | 53.9 deg | 52.0 deg | 65.6 deg |
| WRITE loop at 25 / 2.5 / 0.25 / 0.03 uA | 63.7 / 62.1 / 47.1 / 18.1 | 53.9 / 55.6 / 37.2 / 12.0 | 54.0 / 52.0 / 31.7 / 10.7 | 68.4 / 65.6 / 51.5 / 20.4 |
| droop | 2.67 mV/ms | 5.07 mV/ms | 1.29 mV/ms | 4.68 mV/ms |
| comparator delay (supply, pk high) | 5.9 ns (3.5 uA) | 5.1 ns (4.5 uA) | 5.8 ns (3.3 uA) | 5.8 ns (9.5 uA) |
| outsel on resistance | 1071 Ohm | 706 Ohm | 1488 Ohm | 466 Ohm |
| bias output spread (ota / tail / ref) | 1.7 / 4.0 / 1.3 % | 1.8 / 4.0 / 1.3 % | 2.4 / 4.0 / 1.7 % | 1.8 / 4.0 / 1.3 % |
| ota DC gain, worst common mode | 67.3 dB | 68.6 dB | 75.7 dB | 72.9 dB |

Every bench holds its row at every crossing. The WRITE loop, which had no 25 uA point at ss
with 1.62 V and 33.5 degrees at ff with 1.62 V in the first cut, now has at least 52 degrees.

One crossing failed on the way and was mended: with the third attempt's 90 kOhm switched
nulling resistor, ff with high resistors and capacitors lost the 2.5 uA point (-51 degrees,
a second unity crossing near 240 MHz from the OTA's pole pair). The fourth attempt's
60 kOhm and the 20 fF lead across M1's source resistor give 65.6 degrees there (write-loop
and nulling pole pair notes).

Two figures sit below the architecture's block budgets at the 85 C, 1.62 V crossings,
without a row failing: the OTA's DC gain (67.3 and 68.6 dB against 70 dB; the first cut
had 67.7 and 69.3 dB there), and the peak error at ss, 1.62 V, 85 C: 3.32 mV without
mismatch and 3.18 to 3.39 mV over ten mismatch samples (`--at temp=85`, default samples),
against 2.91 mV at worst at the CI corners. The 250 ns stretch point is 5.5 mV there.
