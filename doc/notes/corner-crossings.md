# Corner crossings, schematic

Each block's shortest bench, and the peak bench without mismatch, was run once outside CI at
two crossings of the specification's ranges with `signoff sim ... --samples 0`: ss at 1.62 V
and 85 C (`--corner ss_cold --at temp=85`) and ff at 1.62 V and 85 C (`--corner ff_hot --at
vdd=1.62`). The configuration's corners tie the resistors and capacitors to the process
corner, so the passives crossed against the transistors (ss with low, ff with high) were run
with the same decks on the kit's corner files in a hand-assembled ngspice run, whose figures
are quoted here and were not judged by signoff.

| bench | ss, 1.62 V, 85 C | ff, 1.62 V, 85 C | ss, passives low | ff, passives high |
|---|---|---|---|---|
| peak error (no mismatch) | 3.64 mV | 3.13 mV | 2.47 mV | 2.95 mV |
| walk | 7.9 ns | 26.6 ns | 6 ns | 6 ns |
| settle | 125 ns | 125 ns | 132 ns | 126 ns |
| follower margin | 79.8 deg | 63.7 deg | 76.2 deg | 69.6 deg |
| WRITE loop margin | no 25 uA point | 33.5 deg | no 25 uA point | 51.5 deg |
| droop | 1.55 mV/ms | 1.96 mV/ms | 1.29 mV/ms | 2.03 mV/ms |
| comparator delay | 5.8 ns | 4.6 ns | 5.2 ns | 5.6 ns |
| outsel on resistance | 1071 Ohm | 706 Ohm | 1488 Ohm | 466 Ohm |
| bias outputs | within 2 % | within 2 % | within 2 % | within 2 % |

Every block works at every crossing. The WRITE loop misses its row in two of them: with
1.62 V at ss, M1 cannot source the bench's 25 uA (as at ss_cold), and at ff with 1.62 V the
2.5 uA point has only 33.5 degrees. Both are listed with the row in the pending list.
