# Model fit at ss_hot

The model bench fits M1 from the WRITE operating points of the drawn, extracted pdh: at
each of the five hold levels the loop is closed through the OTA while a load current from
1 nA to 20 uA is drawn from the hold node, and M1's gate voltage is read at each current.
The model takes a table of currents that are valid at every level. At ss_hot (ss, 1.62 V,
85 C, passives high) the fit stopped with "only 0 currents of M1 hold at every level", so
the bench gave no figure for model_agreement, record_misses and record_max_error.

## Cause

A point counted as valid only if hold sat within 2 mV of vin. At ss_hot the OTA's WRITE
offset at the 0.3 V level is larger than that. Hold sits 3.37 to 3.77 mV above vin over the
whole current range, against 0.56 to 0.63 mV at tt, so no point of that level was kept and
no current was left that every level shared. Yet the loop was closed at every one of those
points. The OTA output stayed between 0.42 and 1.33 V, well inside its rails (0.03 and
1.62 V), and hold - vin moved by only 0.4 mV from 1 nA to 20 uA. At 0.3 V only the pmos half
of the complementary input pair conducts, so the offset there is that half's systematic
offset, about six times its value at tt.

| level | hold - vin at ss_hot | hold - vin at tt |
|---|---|---|
| 0.3 V | +3.37 to +3.77 mV | +0.56 to +0.63 mV |
| 0.55 V | +1.59 to +1.83 mV | +0.29 to +0.33 mV |
| 0.8 V | +0.28 to +0.39 mV | +0.06 to +0.08 mV |
| 1.05 V | -0.02 to +0.09 mV | +0.03 to +0.04 mV |
| 1.3 V | -0.25 to -0.12 mV | -0.02 to -0.00 mV |

## Fix

The bound now applies to the spread around each level's own offset, not to the offset.
`loop_held` in `benches/model.py` keeps a point when the OTA output is more than 50 mV
inside both rails and hold - vin is within 2 mV of the median over that level's inside
points. A railed point, or one where the output stage has lost its gain, still falls out.
The offset itself needs no bound, because the fit already carries it per level as
`write_vos` and the READ offset as `read_vos`, and the model must see it to agree with the
transistors. The bench now also prints hold - vin at the five levels. The solver is
unchanged.

With the fix all 14 currents are kept at ss_hot, and the model agrees with the transistor
peak deck within 0.051 mV there:

| peak | transistors | model |
|---|---|---|
| 0.30 V | +0.862 mV | +0.913 mV |
| 0.55 V | +1.633 mV | +1.604 mV |
| 0.80 V | +1.261 mV | +1.287 mV |
| 1.05 V | +1.348 mV | +1.389 mV |
| 1.30 V | +1.628 mV | +1.678 mV |

## Results at the five corners

Each line is one run of `signoff sim signoff/ullpeak.toml model --corner C -j 1` on commit
d8a617a, with the controller of commit cb5e407.

| corner | agreement | record misses | largest error | rms error | lost |
|---|---|---|---|---|---|
| tt | 0.2782 mV | 0 | 0.760 mV | 0.581 mV | 1580 |
| ss_cold | 0.2712 mV | 0 | 1.519 mV | 1.278 mV | 1561 |
| ff_hot | 0.3298 mV | 0 | 1.763 mV | 1.001 mV | 1603 |
| ss_hot | 0.0514 mV | **1** | 1.680 mV | 1.387 mV | 1612 |
| ff_cold | 0.1779 mV | 0 | 2.152 mV | 0.635 mV | 1575 |

The limits are 1 mV, 0 misses and 4 mV. The rms error is judged at tt only (2 mV). At tt,
ss_cold and ff_hot the figures are those of the CI run of commit a0c6873, apart from the lost
piled pulses (18, 21 and 19 more), which come from the controller.

## The record miss at ss_hot

The single miss is pulse 1900, 1.04 V above the baseline, whose peak comes 1.60 us after
that of pulse 1899 (1.07 V). Pulse 1899 was captured by cell 1 while cell 0 waited empty,
because only one cell is armed at a time. Cell 0 could only arm once the tail of pulse 1899
had fallen below vth and its OTA had left the low rail. Its synchronised pk rose 160 ns
after that crossing, at 9686.61 us, and cell 1's reset from the DAQ rose 40 ns later. The
rule of commit cb5e407 holds every arm for ten clocks after a rising rs, so cell 0 could
first have armed at 9686.85 us. Pulse 1900 was then already 0.24 V above vth, and cell 0
stayed empty through its peak.

This is not an artefact of the fit. The same fit file with that rule taken out of a copy of
`rtl/pdd_ctrl.sv` gives 0 misses over the whole record, the same largest and rms errors,
and 1592 lost piled pulses instead of 1612. The model also leaves the low rail a little
early rather than late. A deck outside the bench that holds the extracted cell empty (rs
and wi high) under pulses of 1.1, 0.6, 0.35 and 0.1 V gives these delays from the input
falling through vth to pk rising:

| pulse | tt transistors / model | ss_hot transistors / model |
|---|---|---|
| 1.1 V | 109.5 / 97.2 ns | 124.8 / 120.0 ns |
| 0.6 V | 111.9 / 98.6 ns | 127.8 / 122.3 ns |
| 0.35 V | 114.8 / 101.4 ns | 131.5 / 126.1 ns |
| 0.1 V | 129.8 / 116.5 ns | 150.7 / 146.3 ns |

The transistor cell is therefore ready later than the model, and would miss the same pulse.
The row can only be met by the controller, since a fit that slowed the model down would make
it worse.

With the controller that holds the reset instead of the arm (vth-kick note), the same bench
gives 0 misses at ss_hot (largest error 1.68 mV, rms 1.387 mV, 1594 lost piled pulses) and
the figures above at tt with 1563 lost (`signoff sim signoff/ullpeak.toml model --corner
ss_hot,tt`, on the merge of both changes).
