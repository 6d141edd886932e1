# False capture between piled pulses

The model's 10,000-pulse record had 6 misses, each a read that matched no pulse, and each
just after a pair of piled pulses 0.68 to 1.35 us apart. In the first case a 0.98 V pulse
peaking at 314.68 us was captured by cell 1. Its tail took the sum below vth for about
120 ns before the next pulse (0.39 V above the baseline, 1.35 us later) rose, and cell 0
was read 0.393 V at 316.485 us, while the second pulse peaked at 0.597 V.

Cause: an empty cell's OTA leaves its low rail slowly when the input dips only just below
vth, so its pk was high for three samples only. The controller armed cell 0 on two of them,
but by the time wg closed the input was back above vth and the OTA output at its low rail.
M1 then pumped C_H from 0.25 to 0.344 V within one clock (the effect of DR1), the OTA swung
high and pk rose for one sample. The synchronised pk samples of ARMING and of the first two
ARMED clocks were all taken before wg closed and were low, so low_count had already reached
three and that one rise passed for a peak. Both cells were full and the second pulse was
lost.

The two synchronisers and the two high samples that arming needs put the last sample that
the arm decision sees about 60 ns before wg closes, so a late arm cannot be refused before
it happens. It can only be recognised afterwards, from the samples of that window.

## Fix

pdd_ctrl does not count the synchronised pk of the first two ARMED clocks towards the
qualification, so a peak needs three low samples taken after wg closed. A cell whose pk was
low in ARMING or in those two clocks is marked as a late arm. If the input then overtakes
the pumped C_H, the qualification starts over and the pulse is captured as usual. If a late
arm sees no qualified event and stays quiet for 16 clocks after the arm, the cell returns
to empty, because its C_H may sit above a small pulse until the next refresh (82 us). An arm
whose pk was high in the whole window behaves exactly as before, so the walk and every
clean capture are unchanged.

| constant | value | meaning |
|---|---|---|
| EARLY_CLOCKS | 2 | ARMED clocks whose synchronised pk was sampled before wg closed |
| STUCK_CLOCKS | 16 | clocks after the arm before a quiet late arm returns to empty |

## Runs

The six cases were run in Icarus as short windows of the record (its pulses from a few
before each case to a few after, shifted to start near 20 us on the same DAQ grid and clock
phase), with copies of the model cell and shaper source whose idle loops no longer fork
(Icarus fork-memory note), so that the whole record fits in memory. With the old controller
each window gave its false read. With the fix each of them gave a read of the second pulse
instead, 2.0 to 2.6 mV above its truth (for example 0.5353 V against 0.5327 V in the third
case).

The whole record with the same model files:

| controller | misses | lost | piled, read | max error | rms error |
|---|---|---|---|---|---|
| before | 6 | 1568 | 2220 | 3.187 mV | 2.572 mV |
| abort (dropped, below) | 0 | 1598 | 2192 | 3.187 mV | 2.572 mV |
| fix | 0 | 1562 | 2226 | 3.187 mV | 2.572 mV |

With the fix the record took 34 late arms. Each was cleared after 4 to 8 clocks by the
input overtaking the pumped C_H, and none returned to empty. The 5558 unpiled pulses were
read with the same values as before.

A scan of two pulses (first 0.3, 0.5, 0.8 and 1.1 V, second 0.1 to 0.5 V above the
baseline, 600 to 1500 ns apart in 20 ns steps, then a 0.1 V pulse 8 us later, DAQ at 1 MHz)
gave 4 reads of the second pulse 15 to 141 mV low with the old controller and none with the
fix, which took 10 late arms and cleared every one after 4 to 11 clocks. No late arm was
left stuck in the model, so the return to empty is covered only by the directed testbench.

Over the record's first 401 pulses, pk_fnd rose at the same instant with both controllers
for each of the 306 captures of the old one, and once more with the fix, 26.7 ns after the
second pulse of the first case peaked.

The logic bench has a case with the first record case's two pulses (0.783 and 0.394 V,
1352 ns apart): the old controller fails it (read 0.3928 V, truth 0.5970 V), the fix reads
both. The directed testbench drives a late arm that stays quiet (the cell empties 16 clocks
after the arm, no pk_fnd) and one that the input overtakes (one peak); the old controller
fails both.

Through d_cosim on the schematic at tt (`signoff sim signoff/ullpeak.toml top --corner tt`
and `pair --corner tt`) the figures are the same before and after the fix: top 0 misses in
7 pulses, largest error 2.870 mV, 370.9 uA; pair 3.300 mV, no misses. The other corners
were not run.

## Abort of a late arm (dropped)

Returning a late arm to empty at once also removed every false read, but a cell so emptied
waits for the input to fall below vth, so the rising pulse is lost. In the record 30 more
piled pulses were lost. With two 1.3 V pulses, the model lost the second one when they were
1460 ns apart or closer, against 1420 ns with the old controller, which leaves 40 ns of
margin to the specification's 1.5 us pair. The kept fix captures that pair down to 1440 ns,
as the old controller does.
