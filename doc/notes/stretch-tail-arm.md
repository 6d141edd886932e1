# Stretch row missed after an arm on the tail

Row peak_error_250ns (the stretch row, at most 4 mV at 250 ns peaking) is met on bench
peak, where every capture arms from a settled reset: 3.39 mV at ss_hot, the worst of ten
mismatch samples. In the whole circuit the cell that takes a pulse has usually armed on the
tail of the pulse before, and at ss_hot that capture misses the row.

## Run

The deck of bench after_pile from the CI run of commit e2ae7b2 (extracted pdh, schematic
bias, pdd_ctrl in d_cosim, no mismatch, signoff's start-up file), run once outside CI at
each corner with tpeak at 250 ns and a new input: a 0.3 V pulse from rest at 1 us, then
four cases of a 0.8 V pulse followed by a 0.3 V pulse 0.7, 1.0, 1.5 or 2.0 us later, 6 us
apart. The DAQ read on the 1 MHz grid 0.1 us before each first peak, and measure.top
matched the reads to the true peaks; at ss_hot it counted the three late 0.3 V reads as
spurious, since they lie beyond 4 mV, and the table gives each read against its peak. The
deck is not kept as a bench.

| corner | 0.3 V from rest | 0.3 V, 1.0 / 1.5 / 2.0 us after 0.8 V |
|---|---|---|
| tt | 0.75 mV | 0.91 / 0.95 / 1.06 mV |
| ss_cold | 2.18 mV | 2.39 / 2.44 / 2.53 mV |
| ff_hot | -0.51 mV | -0.74 / -0.76 / -0.48 mV |
| ss_hot | 3.46 mV | **4.11 / 4.16 / 4.24 mV** |
| ff_cold | -1.39 mV | -1.09 / -1.13 / -0.94 mV |

The pulses 0.7 and 1.0 us after the 0.8 V one are piled by the record's 1.5 us. The first
was lost at every corner, which no row judges, and the second was read. The 0.8 V reads
were within 2.5 mV.

## Cause

The capture armed from rest agrees with bench peak. At tt, ss_cold and ss_hot the capture
armed on the tail reads 0.16 to 0.78 mV higher, and at ss_hot the 0.54 mV left by the
capture from rest is not enough. The two differ in how the cell armed: after an arm on the
tail, C_H stands above vth by the arm pump, up to 15.8 mV at ss_hot (row arm_pump), and the
cell's bias and vth carry what the pulse before left. Which of these carries the difference
is not yet found.

## Fix

None yet. The row gates nothing and stays in `signoff/pending`, with the worst figure of
4.24 mV. No bench judges captures armed on the tail at 250 ns peaking.
