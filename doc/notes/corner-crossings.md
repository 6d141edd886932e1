# Corner crossings, schematic

Each block's shortest bench, and the peak bench without mismatch, was run once outside CI at
two crossings of the specification's ranges with `signoff sim signoff/ullpeak.toml BENCH
-j 2` (peak with `--samples 0`): ss at 1.62 V and 85 C (`--corner ss_cold --at temp=85`)
and ff at 1.62 V and 85 C (`--corner ff_hot --at vdd=1.62`). The configuration's corners tie
the resistors and capacitors to the process corner, so the passives crossed against the
transistors were run with the same decks in hand-assembled ngspice runs: the ss_cold header
(ss, 1.62 V, -20 C) with the kit's `parameters_res_low`, `parameters_cap_low` and
`rescap/res_low__cap_low` files, and the ff_hot header (ff, 1.98 V, 85 C) with the high
ones. Those figures were measured with the project's measure scripts but not judged by
signoff.

Design as of the fourth WRITE-loop attempt (write-loop note):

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
