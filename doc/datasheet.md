# ullpeak datasheet

ullpeak is a two-cell peak detector and derandomizer for SKY130 at 1.8 V. It sits behind
the channel multiplexer of a multichannel X-ray spectroscopy readout, takes the heights of
semi-Gaussian shaper pulses (500 ns peaking, 0.2 V baseline, peaks 0.3 to 1.3 V) to within
4 mV with no pedestal calibration, and hands them to a shared ADC in order of arrival,
together with the address of the cell that holds each one.

## Operation

Each cell is a two-phase peak detect and hold. In WRITE the OTA compares the input with the
hold capacitor C_H and drives the gate of the PMOS rectifier M1, which charges C_H until
the input turns down. The comparator watches the OTA output, and its rising edge (pk) tells
the controller that the peak has passed. The controller then opens the gate switch and
turns the cell to READ, where the same OTA becomes a unity-gain follower of C_H. Its offset
and common-mode error were inside the WRITE loop too, so they cancel, and only the residue
(Vg,peak - Vin,peak)/A0 of the finite gain is left.

The controller (pdd_ctrl) arms an empty cell as soon as no other cell is writing, so the next
cell is armed on the tail of the pulse just captured and takes a second pulse that rises
out of that tail. A cell left parked above a tail stays armed while the other cell arms
beside it, so a pulse that rises through either hold capacitor is taken. A captured cell's address goes into a two-deep FIFO and valid
rises. The DAQ answers with read, which puts the oldest cell on pdd_out and its address on
addr, and with reset once it has converted, which releases the cell. A pulse that arrives
while both cells are full is not captured. While a cell is armed and quiet, its C_H is
refreshed to vth every 4096 clocks.

```
                vin (2 kOhm source) ---------+--------------------+
                                             |                    |
 ibias 10 uA --> [bias] ==============> [pdh cell 0]         [pdh cell 1]
                  mirror tree            ota, rectifier,      ota, rectifier,
                                         comparator, outsel   comparator, outsel
                                           | pk0   |             |   pk1 |
                                           |       +--> pdd_out <--+     |   (3 pF ADC)
                                           v                             v
 clk, rst_n, read, reset,             [pdd_ctrl, SystemVerilog]  --> pk_fnd, addr, valid
 tsel, force_write, force_read         wi, wg, rs, os of each cell
```

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V analog and controller supply |
| vin | in | shaper output through the channel multiplexer (2 kOhm) |
| vth | in | reset level of C_H, 0.25 V |
| ibias | in | 10 uA reference current |
| pdd_out | out | held peak of the cell being read, into the ADC's 3 pF |
| clk | in | 50 MHz controller clock |
| rst_n | in | asynchronous reset, active low, released through two flops. Release rst_n only once ibias is present, and assert it again after any interruption of ibias. |
| read | in | DAQ read request; a rising edge takes the oldest full cell |
| reset | in | DAQ conversion done; a rising edge releases the cell being read |
| valid | out | at least one held peak waits in the FIFO |
| addr | out | address of the cell on pdd_out |
| pk_fnd | out | peak found: the armed cell's comparator edge through gates only |
| tsel | in | test: cell chosen by force_write and force_read |
| force_write | in | test: arms the chosen cell and holds it in WRITE |
| force_read | in | test: turns the chosen cell to READ and puts it on pdd_out |

Inside the block the controller drives wi (input switch), wg (gate switch), rs (C_H reset)
and os (output select) of each cell, and reads each cell's pk.

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -20 to 85 C |
| input | 0.2 V baseline, peaks 0.3 to 1.3 V, CR-RC^4 shaping at 500 ns peaking, 2 kOhm source |
| vth | 0.25 V, from a source of at most 1 kOhm |
| ibias | 10 uA |
| pdd_out load | 3 pF |
| clock | 50 MHz |
| readout | one read a microsecond (1 MHz), reset rising 600 ns after read (see Readout handshake) |

Every bench drives vth through 1 kOhm. The reset of a cell holding 1.3 V puts about 2.8 pC
into vth, which lifts it by 65 to 161 mV for about 100 ns through that source (bench phase
over the five corners, extracted pdh, `make phase-sweep` on commit 79fb651), so the
controller never lets a cell leave vth then (see the handshake below). A stiffer vth source
only shrinks the kick; one above 1 kOhm is not covered.

Two pulses are each read within 4 mV of the true peak of their sum from 1.2 us apart, and
at 1.5 us apart with the baseline anywhere from 0.17 to 0.23 V against vth at 0.25 V, at
every corner (`make arm-sweep` on commit 4c3f706, extracted pdh; the curve is below). The
next cell arms on the first pulse's tail, so the window does not depend on the tail
falling below vth. Bench pair_margin holds the edge cases in CI.

After a pile-up, the cell that armed on its tail can be left parked above it while the
other cell holds the first peak for the DAQ. Once the DAQ has reset that cell, it arms
beside the parked one 4 clocks after emptying, and the parked cell stands down once the new
arm has settled, so an unpiled pulse that follows the pile is read even when the release
comes 0.4 us before its peak. Bench after_pile holds seven such cases in CI, with 0.3 and
0.6 V pulses 1.5 to 1.65 us after the pile and the read grid at four phases or tied to the
peaks, and bench after_release six more, with 0.3, 0.9 and 1.3 V pulses and the held cell
released 0.4 to 0.6 us before the third peak (rows after_pile_misses, after_pile_error,
after_release_misses and after_release_error). The parked cell's timed walks may meet the
rise of a small pulse. After the handoff of a walk whose comparator was still high 40 ns
into its track, a low run of six samples is taken as a pulse, so the walk does not swallow
it. A cell that the DAQ releases while the other cell holds its peak closes its input
switch with the reset, so its comparator follows the input while C_H falls to vth. If the
input stays below C_H, the cell arms on its first empty clock, three clocks sooner, and a
pulse that starts rising as the cell is released is met before its top. Bench
release_phase runs one such sequence from power-on for each of eight phases of the read
grid, 0.65 to 0.75 us ahead of the first peak, with a 0.3 V pulse 1.5 or 1.55 us after the
pile (rows walk_race_misses, walk_race_error, walk_race_spaced_misses and
walk_race_spaced_error). It also runs the cases in which the held cell is released 0.31
to 0.39 us before that pulse's peak: the grid 0.95 us ahead, and the pile's two pulses 0.50
or 0.55 us apart with the grid 0.97 to 1.00 us ahead (rows release_race_misses,
release_race_error, release_pile_misses, release_pile_error, release_pile_spaced_misses and
release_pile_spaced_error). The cases of that bench still lost are held in rows
walk_race_top_misses, walk_race_pile_misses, walk_race_pile_spaced_misses,
walk_race_pile_steep_misses, release_steep_misses and release_steep_spaced_misses, under
Open items.

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors and capacitors
high), ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low), and the crossings ss_hot
(ss, 1.62 V, 85 C, high) and ff_cold (ff, 1.98 V, -20 C, low).

## Results

All figures below are from the CI run of commit 2d136c8 (`.ci/run` on a fresh clone with an
empty HOME, which ran `signoff run signoff/pdh.toml` and `signoff run
signoff/ullpeak.toml` in 19.6 minutes on 8 cores and 132.3 CPU-minutes), except where a sweep
outside CI is named, and the table and curves are written from that run's values by
`doc/datasheet.py` (`make datasheet`). Each column is the worst figure at that corner: peak
error and walk are the worst of ten fixed-seed mismatch samples, the other transistor rows
are the run without mismatch. The rows of the logic and the flow have no corner and stand under tt.

The last column says what was simulated. One pdh cell is drawn (80.5 x 241.9 um, clean in
KLayout's and Magic's DRC, matched by LVS), and every transistor bench simulates its
capacitance-only extraction, with the bias tree, which is not drawn, as a schematic. The
model rows come from `model/pdh_model.sv`, fitted at each corner from block runs of the
extracted cell and from nothing else. The logic rows are the RTL with two model cells in
Icarus, and the flow rows the controller routed by the stock OpenROAD flow on sky130hd.
signoff's own table labels the transistor rows "met on the schematic", although the
netlist of each of those runs holds Magic's extracted pdh.

Every binding row is met at every corner it applies to. The stretch row is met on bench
peak, whose captures arm from a settled reset. At ss_hot it fails for a 0.3 V pulse captured
by a cell that armed on the tail of a 0.8 V pulse (Open items).

<!-- rows: written by doc/datasheet.py from the values of the CI run of commit 2d136c8; edit the script, not the table -->
| row | limit | tt | ss_cold | ff_hot | ss_hot | ff_cold | from |
|---|---|---|---|---|---|---|---|
| peak_error | at most 4 mV | 0.7699 mV | 1.603 mV | 1.687 mV | 1.751 mV | 1.898 mV | extracted pdh, schematic bias |
| peak_error_250ns | at most 4 mV (stretch) | 1.924 mV | 2.773 mV | 1.398 mV | 3.387 mV | 1.734 mV | extracted pdh, schematic bias |
| pair_error | at most 4 mV | 0.7956 mV | 1.536 mV | 1.34 mV | 1.738 mV | 1.561 mV | extracted pdh, schematic bias |
| walk | at most 30 ns | 20.61 ns | 26.75 ns | 12.95 ns | 29.43 ns | 14.86 ns | extracted pdh, schematic bias |
| settle | at most 250 ns | 131.7 ns | 156.8 ns | 116 ns | 143.9 ns | 121.7 ns | extracted pdh, schematic bias |
| follower_phase_margin | at least 55 deg | 75.23 deg | 100.2 deg | 62.38 deg | 87.59 deg | 64.17 deg | extracted pdh, schematic bias |
| write_loop_phase_margin | at least 45 deg | 66.89 deg | 68.14 deg | 63.4 deg | 69.43 deg | 64.14 deg | extracted pdh, schematic bias |
| droop | at most 100 mV/ms |  |  | 8.235 mV/ms |  |  | extracted pdh, schematic bias |
| supply_current | at most 720 uA | 365.2 uA |  |  |  |  | extracted pdh, schematic bias |
| function_typical | at most 0 | 0 |  |  |  |  | extracted pdh, schematic bias |
| function | at most 0 | 0 | 0 | 0 | 0 | 0 | extracted pdh, schematic bias |
| model_agreement | at most 1 mV | 0.1789 mV | 0.2438 mV | 0.1947 mV | 0.0529 mV | 0.1226 mV | model |
| record_misses | at most 0 | 0 | 0 | 0 | 0 | 0 | model |
| record_max_error | at most 4 mV | 0.76 mV | 1.519 mV | 1.939 mV | 1.68 mV | 2.153 mV | model |
| record_rms_error | at most 2 mV | 0.5809 mV |  |  |  |  | model |
| logic_bench | at most 0 | 0 |  |  |  |  | RTL in Icarus |
| logic_reset | at most 0 | 0 |  |  |  |  | RTL in Icarus |
| flow_violations | at most 0 | 0 |  |  |  |  | routed controller |
| flow_slow_setup | at least 0 ns | 8.92 ns |  |  |  |  | routed controller |
| flow_slow_hold | at least 0 ns | 0.2705 ns |  |  |  |  | routed controller |
| flow_fast_setup | at least 0 ns | 11.15 ns |  |  |  |  | routed controller |
| flow_fast_hold | at least 0 ns | 0.1005 ns |  |  |  |  | routed controller |
| pair_margin_error | at most 4 mV | 0.6864 mV | 1.398 mV | 1.026 mV | 1.63 mV | 1.028 mV | extracted pdh, schematic bias |
| pair_margin_misses | at most 0 | 0 | 0 | 0 | 0 | 0 | extracted pdh, schematic bias |
| after_pile_misses | at most 0 | 0 | 0 | 0 | 0 | 0 | extracted pdh, schematic bias |
| after_pile_error | at most 4 mV | 0.2891 mV | 1.079 mV | 1.173 mV | 1.265 mV | 1.642 mV | extracted pdh, schematic bias |
| after_release_misses | at most 0 | 0 | 0 | 0 | 0 | 0 | extracted pdh, schematic bias |
| after_release_error | at most 4 mV | 0.4412 mV | 1.199 mV | 0.7065 mV | 1.429 mV | 1.453 mV | extracted pdh, schematic bias |
| walk_race_misses | at most 0 | 0 | 0 | 0 | 0 | 0 | extracted pdh, schematic bias |
| walk_race_error | at most 4 mV | 0.9363 mV | 0.9383 mV | 0.7102 mV | 1.562 mV | 1.708 mV | extracted pdh, schematic bias |
| walk_race_spaced_misses | at most 0 | 0 | 0 | 0 | 0 | 0 | extracted pdh, schematic bias |
| walk_race_spaced_error | at most 4 mV | 0.0899 mV | 0.5996 mV | 0.6885 mV | 1.137 mV | 1.562 mV | extracted pdh, schematic bias |
| release_race_misses | at most 0 | 0 | 0 | 0 | 0 | 0 | extracted pdh, schematic bias |
| release_race_error | at most 4 mV | 0.1907 mV | 0.6033 mV | 0.6904 mV | 1.084 mV | 1.453 mV | extracted pdh, schematic bias |
| release_pile_misses | at most 0 | 0 | 0 | 0 | 0 | 0 | extracted pdh, schematic bias |
| release_pile_error | at most 4 mV | 0.5515 mV | 0.782 mV | 1.655 mV | 0.9495 mV | 1.63 mV | extracted pdh, schematic bias |
| release_pile_spaced_misses | at most 0 | 0 | 0 | 0 | 0 | 0 | extracted pdh, schematic bias |
| release_pile_spaced_error | at most 4 mV | 0.115 mV | 0.6195 mV | 0.634 mV | 1.072 mV | 1.494 mV | extracted pdh, schematic bias |
| walk_race_top_misses | at most 0 | 0 | 0 | 0 | 0 | 1 | extracted pdh, schematic bias |
| walk_race_top_error | at most 4 mV | 0.1385 mV | 0.5638 mV | 0.6985 mV | 1.134 mV | 0 mV | extracted pdh, schematic bias |
| walk_race_pile_misses | at most 0 | 0 | 0 | 1 | 0 | 1 | extracted pdh, schematic bias |
| walk_race_pile_error | at most 4 mV | 2.318 mV | 0.5393 mV | 0 mV | 1.109 mV | 0 mV | extracted pdh, schematic bias |
| walk_race_pile_spaced_misses | at most 0 | 0 | 0 | 1 | 0 | 1 | extracted pdh, schematic bias |
| walk_race_pile_spaced_error | at most 4 mV | 0.1909 mV | 0.5232 mV | 0 mV | 1.093 mV | 0 mV | extracted pdh, schematic bias |
| walk_race_pile_steep_misses | at most 0 | 0 | 1 | 0 | 0 | 0 | extracted pdh, schematic bias |
| walk_race_pile_steep_error | at most 4 mV | 0.2423 mV | 0 mV | 0.2993 mV | 1.053 mV | 0.5046 mV | extracted pdh, schematic bias |
| release_steep_misses | at most 0 | 1 | 1 | 1 | 1 | 1 | extracted pdh, schematic bias |
| release_steep_error | at most 4 mV | 1.107 mV | 1.355 mV | 0.8775 mV | 1.389 mV | 0.632 mV | extracted pdh, schematic bias |
| release_steep_spaced_misses | at most 0 | 0 | 1 | 1 | 1 | 0 | extracted pdh, schematic bias |
| release_steep_spaced_error | at most 4 mV | 0.4574 mV | 1.362 mV | 0.3748 mV | 1.44 mV | 0.6954 mV | extracted pdh, schematic bias |
| arm_pump | at most 30 mV | 6.806 mV | 7.723 mV | 6.433 mV | 15.78 mV | 6.58 mV | extracted pdh, schematic bias |
| tester_peak_error | at most 4 mV | 0.39 mV | 1.233 mV | 1.034 mV | 1.325 mV | 1.23 mV | extracted pdh, schematic bias |
| tester_droop | at most 100 mV/ms | 2.72 mV/ms | 2.1 mV/ms | 8.4 mV/ms | 4.4 mV/ms | 3.46 mV/ms | extracted pdh, schematic bias |
<!-- end of rows -->

## Readout handshake

All DAQ inputs are synchronised by two flops, so an input edge takes effect on the second
or third clock after it. Times below are in 20 ns clocks from the input's rising edge.

| event | response | delay |
|---|---|---|
| pk rises on the armed cell (peak passed) | pk_fnd rises | gates only, a few ns |
| the same | wg of that cell falls | 2 to 3 clocks |
| the same | wi falls (turn to READ), the address enters the FIFO and valid rises | 3 to 4 clocks |
| read rises with valid high | os of the oldest full cell rises, addr shows its address, valid falls if the FIFO is then empty | 2 to 3 clocks |
| pdd_out settles to 1 mV | | within 250 ns of os |
| reset rises | os falls, rs rises (C_H back to vth), and wi rises with rs if no other cell is writing | 2 to 3 clocks |
| the same, with the other cell writing | wi rises once the other cell has no event in progress | 4 clocks or more after rs |
| reset rises while the other cell is empty or tracking | os falls; rs rises once the other cell is armed | 2 to 3 clocks, then until that cell is armed |
| the same, once no other cell is writing, or the one writing is parked past its two walks | wg rises with rs still high (track), whatever the input | 10 to 11 clocks |
| the same, wi having risen with rs and pk high on the last two samples of the release (quick arm) | wg rises with rs still high (track) | 7 to 8 clocks |
| the same | rs falls (armed), not within 5 clocks of any rs rise or end of a track | 2 clocks or more |
| pk low for at most the pump window of 8 samples after rs falls, on a tail arm or a walk whose pk fell early in its track | no peak and no pk_fnd; the cell stays armed above the falling input (parked) | |
| pk low again within the window after such a run has ended | a peak after three low samples, as on any arm | |
| pk low for six samples after the handoff of a quick arm, or of a walk or refresh whose pk was still high 40 ns or more into its track | a peak: the input was below vth or just above it, and such a pump lasts at most 3 samples | |
| a parked cell, quiet | tracks again (walk) | once the pump window has closed (about 11 clocks after the handoff), then 16 clocks after the next handoff |
| a parked cell past its two walks | stays armed, and the other cell arms beside it once empty | |
| the cell armed beside it, past its pump window and quiet | the parked cell returns to empty (wg falls as rs rises, no capture) | 11 clocks after that cell's handoff |
| pk of both armed cells rises on one clock after a qualifying run | only the cell that is not parked closes; the other drops the event and walks again | |
| a cell armed and quiet | tracks again (C_H refreshed) | every 4096 clocks (82 us) |

A peak is taken only after pk has been low for three synchronised clocks, counting none
of the first two clocks after rs falls, whose samples were taken before. After a tail arm or
a walk whose pk fell early in its track, a low run that begins within the pump window must
last three samples beyond it.
An arm from rest has no pump window, so a 0.3 V pulse that starts rising as the cell arms is
taken. It is from rest when pk was high on two samples at most 3 samples before the cell left
empty, or in its track or first two clocks after the handoff; samples count from the fifth
empty clock, since the synchroniser still holds two from before and the comparator needs
about 40 ns to follow the input once wi closes. After a walk or refresh whose pk was still
high on two samples 40 ns or more into its track, a low run counts after six samples, and
so it does after a quick arm, whose two high samples show the input below C_H as C_H fell
to vth but may also come from a tail a little above vth. A read with valid low and
a reset while no cell is being read are ignored. No cell lowers rs within 5 clocks after any
cell's rs rose or a track ended, since vth is then still disturbed by the reset or by M1's
current. The DAQ must
leave at least 250 ns between os rising and its sample; the benches sample 440 ns after
os. A reset before the conversion ends loses that peak, and a read while a cell is still
being read is ignored.

The results above come from reset rising 600 ns after read, as in the model's record, every
bench on the 1 MHz grid and the release sweep; one case of bench after_pile, whose DAQ reads
0.5 us after each peak rather than on a grid, resets 1 us after each read. A reset later in
the microsecond can lose an unpiled pulse that follows a pile-up. With reset 0.9 us after
each read and the grid 0.2 us ahead of the first of a 1.0 V and a 1.3 V pulse 0.6 us apart,
the cell holding the first peak is released only 0.35 us before the peak of a pulse 1.5 us
after the pile. The other cell stays armed, parked above the pile's tail, so the released
cell keeps wi open through its release, arms on that pulse's rise, not from rest, and takes
the peak for its arm's pump. A 0.3 V pulse is lost at ff_hot, and a 0.9 V pulse at
ss_cold, ff_hot and ff_cold (bench release_phase with its reset moved, run once outside CI
with `signoff sim` and the controller of commit 2d136c8, extracted pdh; traced at ff_hot;
after-pile note). No bench in CI resets later than 600 ns on the grid. With reset at 600 ns
the same cases are read at every corner (the release sweep, under Open items).

## Production test

With force_write high, the cell chosen by tsel is armed and held in WRITE, so a tester can
put a pulse or a level on vin. Raising force_read (and dropping force_write) turns that
cell to READ and puts it on pdd_out with addr = tsel, where its peak error and, over a few
microseconds, its droop can be read. Dropping both pins releases the cell. The bench
`tester` does exactly this for both cells at 0.3 and 1.3 V.

## Curves

Made by `doc/datasheet.py` from the run folders of the same CI run.

Peak error at read against the true peak of the input, 500 ns peaking, extracted pdh (bench
`peak`). The faint lines are the ten mismatch samples of each corner and the marked lines
their mean; the dashed lines are the 4 mV limit.

![peak error](plots/peak_error.png)

Delay from the true peak to pk over the ten mismatch samples (faint) and their mean
(marked), bench `peak`. The walk is the spread of one sample's curve. Its worst sample is
20.6, 26.8, 13.0, 29.4 and 14.9 ns at tt, ss_cold, ff_hot, ss_hot and ff_cold.

![walk](plots/walk.png)

READ settling of pdd_out into 3 pF after os rises, first window of bench `settle` (a 1.3 V
hold level read after a 0.3 V sample). The dashed line is 1 mV, the dotted one the 250 ns limit. The floor
at 1 uV is the plot's, not the circuit's.

![READ settling](plots/settle.png)

The model against the transistors on peak error at the five amplitudes of bench `model`,
at each corner (row model_agreement is the largest difference).

![model agreement](plots/agreement.png)

The record's errors at tt: the unpiled pulses of the 10,000-pulse Poisson record, read by
the model cells and pdd_ctrl (bench `model`; rms 0.58 mV, largest 0.76 mV).

![record errors](plots/record_errors.png)

Two 1.3 V pulses swept in spacing on a 0.2 V baseline and in baseline at 1.5 us spacing,
each read's error against the true peak of the sum (`make arm-sweep` on commit 4c3f706:
extracted pdh at the five corners, and the model at tt in 10 ns steps of spacing; table in
`doc/arm_sweep.md`). The shaded band is the 4 mV limit.

![arm window](plots/arm_sweep.png)

The drawn pdh cell (`layout/pdh.tcl`, `make layout-png`): 80.5 x 241.9 um. The two hold capacitor units lie
along the bottom, the OTA's compensation capacitors and the 0.65 pF on hold above them, then
the OTA's rows, and at the top the comparator, the output switch and the rectifier's
switches.

![pdh layout](pdh_layout.png)

## Power

| part | current at tt, 1.8 V | from |
|---|---|---|
| transistors of both cells and the bias tree (row supply_current) | 365 uA | bench `top`, extracted pdh, I(vdd) averaged over the whole-circuit run |
| pdd_ctrl at 50 MHz | 236 uA (425 uW) | bench `flow`, the stock flow's power report on the routed block (typical Liberty, its SPEF) with the switching of the model record's first 100 pulses, run on the routed netlist in Icarus |
| together | about 601 uA | within the specification's 720 uA |

The specification's 720 uA is for the whole circuit, controller included. Row
supply_current holds the analog transistors alone. pdd_ctrl runs in d_cosim and draws
nothing in ngspice, so its share comes from the flow's power report. The record gives it
the activity of operation: Poisson pulses at 200 kHz read at 1 MHz. The bench bias current
(10 uA) is not counted.

Of the controller's 425 uW, the registers take 239 uW and the clock tree 176 uW. Only 3 uW
of the registers' share is the switching of their outputs, and the gates take 10 uW, so the
figure is set by the 50 MHz clock and would move little with the pulse rate. At OpenSTA's
default activity, where every input toggles on a tenth of the clocks and the logic switches
with them, the same report gives 865 uW (481 uA). That figure is not an operating one
(controller-power note).

## Open items

- Planted fault hold_capacitor_unit_left_out (one of the two hold capacitor units left out):
  since the hold dummies no row catches it. It runs on row write_loop_phase_margin, which it
  moves most for the least CPU, to 53.7 deg at ff_hot against at least 45 deg (63.4 deg
  without it). It stays in `signoff/pending` as a listed miss. The other five planted faults
  are caught.
- At ff_hot a capture reads up to 0.28 mV high when the cell sat in reset for only 300 ns
  after its last read, against the peak bench's 1.5 us (CI CPU budget note). The controller
  holds a released cell in reset for 10 clocks (200 ns) up to its handoff, and for 7 clocks
  (140 ns) before a quick arm. The whole-circuit benches read within their rows with it, but
  no row judges the shorter reset on its own.
- No row judges the WRITE loop in its capture region: with a 0.8 V input, 3.7 deg at 0.03 uA
  of M1 current at ff_hot (7.6 to 11.2 deg at the other corners). At 0.03 uA with a 0.3 V
  input at ff_hot, and at 3 nA with a 0.8 V input at every corner, the margin is negative
  (-12.3 deg, and -3.0 to -12.6 deg, from the writeloop decks of the CI run of commit
  e2ae7b2 changed and run once outside CI, extracted pdh; write-loop capture-region note).
  The READ follower with its output switch open keeps 48.5 deg at ss_cold.
- The walk's worst mismatch sample reaches 29.4 ns at ss_hot, against 30 ns.
- The arm pump's aim of 10 mV is missed at ss_hot (15.8 mV; row arm_pump, at most 30 mV, is
  met; arm-pump note).
- The stretch row on a capture armed on the tail of the pulse before: at ss_hot a 0.3 V
  pulse 1.5 or 2.0 us after a 0.8 V pulse reads 4.16 and 4.24 mV high, against 4 mV, and
  3.46 mV armed from rest (the after_pile deck of the CI run of commit e2ae7b2 at 250 ns
  peaking, run once outside CI, extracted pdh, no mismatch; at most 2.53 mV at the other
  corners). No bench judges it (stretch-tail-arm note).
- An unpiled pulse after a pile-up is still lost in some cases of bench release_phase (a
  pulse 1.5 us after a 1.0 and a 1.3 V pulse; after-pile note):
  - At ff_cold with the read grid 0.68 or 0.69 us ahead of the first peak (row
    walk_race_top_misses), a 0.3 V pulse. The cell parked on the pile's tail makes its
    second timed walk as the pulse rises and hands off 18 mV below its top; that handoff
    pumps C_H past the top, so no pk_fnd comes. Three recorded attempts left it open. The
    same walk loses a 0.3 V pulse at ff_hot and ff_cold with the pile's pulses 0.50 us apart
    and the grid 0.76 to 0.79 us ahead, or 0.55 us apart and 0.72 and 0.73 us ahead, and a
    0.9 V pulse at ss_cold with them 0.55 us apart and the grid 0.76 and 0.77 us ahead
    (rows walk_race_pile_misses, walk_race_pile_spaced_misses and
    walk_race_pile_steep_misses). No repair has been tried on these.
  - 0.9 and 1.3 V pulses when the DAQ releases the held cell about 0.3 us before their peak
    (rows release_steep_misses and release_steep_spaced_misses). With the pile's pulses
    0.50 us apart and the grid 0.95 to 1.00 us ahead, 8, 10, 9, 8 and 9 of the row's 12
    cases miss at tt, ss_cold, ff_hot, ss_hot and ff_cold. With them 0.55 us apart, the
    1.3 V pulse is lost at ss_cold (grid 0.95 to 0.99 us ahead) and ss_hot (0.95 to
    0.97 us), and the 0.9 V pulse at ff_hot (0.96 and 0.97 us). The input already stands
    well above vth as the cell is released, so the arm counts as a tail arm and the peak,
    90 to 150 ns after the handoff, is taken for its pump.
  With those exceptions the release sweep (`make release-sweep`: the grid over one read
  period in 50 ns steps and from 0.60 to 0.80 us and 0.96 to 0.99 us in 10 ns steps, the
  pile's pulses 0.50, 0.55 and 0.60 us apart, 0.3, 0.9 and 1.3 V third pulses, five
  corners, 1800 runs, run once outside CI with `signoff sim` and the controller of commit
  2d136c8, extracted pdh) read every unpiled pulse within 2.32 mV.
- The bias tree is not drawn and is simulated as a schematic.
