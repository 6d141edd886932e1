# Unpiled pulse lost after a pile-up

A 1.0 V pulse, a 1.3 V pulse 0.6 us later and a 0.3 V pulse 1.5 us after the second went
through the whole circuit at ff_hot, with the DAQ's 1 MHz grid ticking 0.1 us before the
first peak. The 0.3 V pulse raised no pk_fnd and was never read, although one cell was
empty when it came.

## Cause

Cell 0 took the 1.0 V pulse and held it until the DAQ's reset at 2.7 us. Cell 1 armed on
the tail, was pumped above it and parked, and its two timed walks left C_H at 0.96 V on the
steep tail of the piled 1.3 V pulse, which was not taken (a piled loss). Past its timed
walks a parked cell walked only once the other cell, empty and settled, saw the input
below vth, which here was at 2.99 us, after cell 0's release. Dumping 0.96 V into vth then
held the walk's track for vth's recovery until 3.11 us, when the 0.3 V pulse was already at
0.27 V. Its whole rise fell inside the pump window, so the controller took it for a pump
and parked the cell again, and cell 0 could not arm while cell 1 sat armed.

Bench after_pile holds the sequence with the grid at four phases, a 0.6 V third pulse, and
a DAQ that reads 0.5 us after each peak, seven cases one after another. With the
controller of commit c9d237a it missed 0, 1, 2, 0 and 0 pulses at tt, ss_cold, ff_hot,
ss_hot and ff_cold (`signoff sim` on the extracted pdh): at ff_hot the cases with the grid
at 0.10 us and with the third pulse 1.65 us after the second, at ss_cold the one 1.6 us
after it with the grid at 0.25 us. Which cases fail moves with the state that each case
inherits from the one before: with the cases spread further apart, ff_hot lost four of
them. At the corners with no miss cell 1 took the piled pulse, so nothing was parked.

## Fix

Two rules of pdd_ctrl changed, and the cell did not.

- Stand-down. A parked cell past its two timed walks returns to EMPTY once the other cell
  is empty and either sees the input below vth VTH_CLOCKS before it has settled or has
  settled, whatever the input. In the first case vth has recovered from the parked cell's
  reset by the time the other cell arms, so that arm hands off after its two track clocks.
  While the input stands above vth the parked cell stays until the other cell has settled,
  since a pulse rising through the parked C_H shows on pk only once its OTA has left the
  high rail. The walk on the other cell's sight is gone.
- Arm from rest. An arm whose pk was high on two samples at most RISING_CLOCKS (3) samples
  before it left EMPTY saw the input below vth or just rising through it. A low run after
  it is a pulse and qualifies on three samples, with no pump window. A short run within
  the window still parks the cell, so a handoff that overshoots a small pulse's top is
  walked down. A tail arm has seen pk low since the pulse that the other cell took and
  keeps the window.

A stand-down opens wg as rs closes. The waveform measures of benches pair, pair_margin, top
and after_pile now count a capture only where wg falls with rs still open, and the decks
write rs0 and rs1.

## Designs tried

Each was run on bench after_pile at the five corners with `signoff sim` on the extracted
pdh. Designs 2 and 3 ran on a first layout of the bench with the cases 4.4 to 5.2 us apart.

1. Stand-down into WAITING, keeping C_H until the new arm had handed off, so that the new
   arm would not wait for vth. It opened wg and wi on the same clock, which the directed
   testbench refuses (wg opens before wi), and it looked like a capture to the measures. It
   was not simulated on transistors.
2. Stand-down into EMPTY once the other cell was empty and settled, whatever the walks, and
   an arm counted from rest only when its pk was high on the arm clock and the one before.
   Every pulse was read at tt, ss_cold, ss_hot and ff_cold. At ff_hot the 0.6 V pulse was
   lost: it had risen through vth 47 ns before cell 1 armed, so that arm kept the window,
   and the 155 ns low run up to the peak was taken for a pump. Cells also handed the arm
   back and forth about every 17 clocks on that pulse's tail.
3. Rest counted from pk high at most 3 samples before the arm, and the stand-down only past
   the timed walks, still once the other cell was settled. Every pulse was read at every
   corner. With the cases packed closer, as the bench now has them, ff_hot lost the 0.3 V
   pulse with the grid at 0.15 us: cell 1 settled as the pulse crossed vth, the reset of
   the parked cell then held its track for vth's recovery, and the handoff came with the
   input 38 mV above vth, 125 ns before the peak, and pumped C_H past the top.
4. The stand-down as soon as the other cell is being reset or is empty. Its reset fell in
   with the other cell's, and it settled first and armed at vth. Bench after_pile read
   every pulse, but pair_margin lost the second 1.3 V pulse on the 0.22 V baseline at tt
   and ff_cold, and the model's record missed 2, 0, 3, 0 and 3 unpiled pulses. The parked
   cell stood down while that pulse was rising through its C_H, before its OTA had left
   the high rail, and no cell was armed until the first of the two had settled. A
   stand-down once the other cell, empty, was VTH_CLOCKS from settled passed pair_margin
   and gave the same record misses.
5. The stand-down of the fix above. This is the design kept.

## Results

Bench after_pile with the design kept, `signoff sim` on the extracted pdh: no miss at any
corner, largest error 0.54, 1.29, 1.73, 1.46 and 1.39 mV at tt, ss_cold, ff_hot, ss_hot and
ff_cold. The narrowest case is the one with the grid at 0.15 us at ff_hot. There the parked
cell stood down only once the other cell had settled, since that cell's pk did not yet show
the input below vth 5 clocks before, and the new arm handed off with the input 28 mV above
vth and read 1.73 mV high. The other arms that took a 0.3 V third pulse handed off at most
10 mV above vth, and the one that took the 0.6 V pulse at 0.375 V. Benches pair,
pair_margin, top, tester and ctrl_smoke gave the same figures as before at all five
corners, and no run had a pk_fnd rise without its capture.

The model's record (`signoff sim` of bench model at five corners) still misses nothing. It
loses 96, 95, 93, 94 and 94 piled pulses against 96, 95, 93, 95 and 94 before, and its
largest and rms errors moved by at most 0.001 mV. The directed testbench now holds 1253
checks (arms from rest at every window sample, the rest limit swept across a capture, the
stand-down on a quiet input and on a tail), and the model-cell testbench passes its 553.
The planted faults late_flag_never_set and fifo_pops_newest give 278 and 235 failures. The
flow's block grew from 622 to 656 uW (controller-power note).
