# Arming on the tail

Until this change an empty cell armed only after its synchronised pk had been high on two
samples, that is once the input had fallen below vth. After a large pulse the tail stays
above vth until about 100 ns before a second pulse 1.5 us later starts, so the second cell
armed as that pulse rose through vth (bench pair printed an arm margin of -37 to -77 ns).
Runs of the pair deck on the extracted cell lost the second of two 1.3 V pulses at 1.4 us
spacing (tt, ss_hot), and at 1.5 us with the baseline at 0.21 V (tt, ss_hot, ff_cold) and
0.22 V (tt), vth being 0.25 V (design review, DR38). Above about 0.22 V the summed waveform
never falls below vth between the pulses, so no shorter arm latency could have served a
baseline that moves by 20 mV. The model's record lost 1563 of its 10,000 pulses at tt, all
of them piled, because no cell was armed while a tail stood above vth.

## Design

The next empty cell now arms as soon as it has settled and no cell is writing, whatever the
input, as the derandomizer of Analog Peak Detector and Derandomizer for High-Rate
Spectroscopy does (section III). Three rules keep a tail from being recorded.

- Handoff. Arming closes wg while rs still holds C_H (TRACK), and opens rs two or more
  clocks later, never within vth's recovery. With the input below vth the OTA rests high
  and C_H stays at vth. With the input above vth the loop drives M1 so that C_H follows
  the input, the current flowing through the reset switch into vth, and when rs opens the
  loop is off its rail unless the input was more than about 0.2 V above vth. The arm-pump
  note gives the figures.
- Pump window. Wherever C_H was left below the input at the handoff, the loop catches up
  at M1's largest current, and pk stays low meanwhile (85 to 95 ns for a 1 V step at
  ss_cold). An OTA that rested on its high rail can also reach a slowly moving input only
  after rs has opened. So after every handoff a low run that starts within the next
  PUMP_CLOCKS samples counts as an event only once it outlasts that window by the three
  qualifying samples. A shorter run was the pump, and the cell is parked above a falling
  input.
- Walk. A parked cell brings C_H down in place by tracking again, once its handoff's pump
  window has closed (WALK_CLOCKS, but never inside the window) and 16 clocks after the
  next handoff. After those two walks the cell walks only once the other cell, empty and
  settled, sees the input below vth, and that handoff finds C_H at vth and unparks it. Every armed, quiet cell also tracks every 4096 clocks
  against upward leakage.

The reset of a full cell now waits while the other cell is empty or tracking, so a walk is
never stretched by vth's recovery, and every rs fall waits 5 clocks after any rs rise or
end of a track.

| constant | value | use |
|---|---|---|
| TRACK_CLOCKS | 2 | clocks with wg and rs both closed, at least |
| EARLY_CLOCKS | 2 | ARMED clocks whose pk sample was taken before rs opened |
| PUMP_CLOCKS | 8 | window after every handoff, in samples |
| WALK_CLOCKS | 8 | wait of the first timed walk; the second waits twice as long |
| TIMED_WALKS | 2 | timed walks after a tail arm |
| VTH_CLOCKS | 5 | vth recovery after any rs rise or end of a track |

## Designs tried

Each design was run on bench pair_margin (two 1.3 V pulses 1.3 us apart, a 0.3 V pulse 1.3
us after a 1.3 V one, two 1.3 V pulses 1.5 us apart on a 0.22 V baseline) with `signoff
sim` on the extracted pdh, on the model's 10,000-pulse record (`benches/record.py`), or on
both, as each item says. The record ran with the fits of the extracted cell at each corner
that `signoff sim` of the model bench made on commit 07494a3.

1. Handoff and a pump window after a late arm only, with walks every 12 clocks. In bench
   pair_margin at tt the 0.3 V pulse was lost: a walk started while it rose slowly above
   the parked C_H, before the OTA had left its high rail (pk stays high for 50 to 70 ns after so small an
   overdrive), and the handoff left C_H 20 mV above the input, above the pulse's top.
2. Walk waits doubling from 8 clocks (8, 16, 32, 64). pair_margin read every pulse at the
   five corners (largest errors 0.71, 1.40, 1.03, 1.63 and 0.62 mV at tt, ss_cold,
   ff_hot, ss_hot and ff_cold), and pair stayed within 1.75 mV. The record at tt missed
   one pulse, a 0.108 V pulse 1.87 us after a 1.06 V one: the 32-clock walk began at its
   foot and was stretched by the other cell's reset, so the handoff again left C_H above
   the top. A walk's window of the last pump plus two samples did not change that.
3. Resets wait for any track, not only an arm's. Record misses: 0, 2, 1, 0 and 2 at tt,
   ss_cold, ff_hot, ss_hot and ff_cold. The misses at ff_cold and ff_hot were walks at
   32 clocks racing a small pulse 1.7 to 1.8 us after a large one.
4. Walk also when the other cell sees the input below vth. At first a walk could start in
   the two early samples, before the handoff's samples had cleared the parked flag, so a
   cell walked every few clocks as long as the other cell saw the input low: 36 to 62
   misses. With walks held off until the early samples are in: 0, 2, 0, 0 and 1.
5. Only two timed walks. Misses 1, 2, 1, 0 and 1. At tt, ff_hot and ff_cold a 0.19 V
   pulse 1.97 us after a 1.04 V one was lost. At ss_cold a walk's handoff found the OTA
   still on its high rail with the input a few mV above vth, so no sample in its track
   was low and the cell unparked; the loop then caught up after rs opened, and that pump
   was recorded as a 0.254 V peak. The other ss_cold miss was a pile summing to 1.88 V (above
   that corner's supply in the model) whose top was read 10 mV high: a late arm's pump
   reached the input just at the top, with the OTA still on its rail.
6. Pump window after every handoff, and a run must outlast it by three samples. Misses 0
   at all five corners.
7. The arm-window sweep of that stage's predecessor (commit 611a943, a walk's window the last
   pump plus two samples) lost the second pulse at ss_hot with a 0.21 V baseline. The
   second walk's reset had kicked vth, the OTA left its high rail late, and the handoff
   pumped for 60 ns after a pump of 15 ns before it, so the pump was taken for a peak at
   0.258 V. A walk's pump is set by the OTA's recovery as much as by the tail, so every
   window is now PUMP_CLOCKS long. The cell's settle, release, track, early, window and
   walk timing share one 4-bit count, which took the controller from 874 to 606 cells.
   This is the design kept.

## Results

Model record with the design kept (`benches/record.py`, fits as above):

| corner | misses | lost | max error | rms error |
|---|---|---|---|---|
| tt | 0 | 96 | 0.760 mV | 0.581 mV |
| ss_cold | 0 | 95 | 1.519 mV | 1.278 mV |
| ff_hot | 0 | 93 | 1.759 mV | 1.001 mV |
| ss_hot | 0 | 95 | 1.680 mV | 1.387 mV |
| ff_cold | 0 | 94 | 2.153 mV | 0.635 mV |

That model bench run of 07494a3, with the old controller and the same fits, lost
1563, 1541, 1585, 1594 and 1554 pulses at tt, ss_cold, ff_hot, ss_hot and ff_cold, and its
largest and rms errors were within 0.005 mV of these, since unpiled pulses are captured as
before.

Whole circuit, extracted pdh, `signoff sim` on commit 4c3f706 (largest error of any read, in
mV; no run had a miss, and every pk_fnd rise had its capture):

| bench | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|
| pair_margin | 0.68 | 1.44 | 1.02 | 1.63 | 1.03 |
| pair | 0.81 | 1.55 | 1.31 | 1.75 | 1.55 |
| top | 0.62 | 1.49 | 1.23 | 1.54 | 1.28 |

Bench pair_margin also holds a wiggle that stays 10 mV below vth after the last case, and no
corner read it. Against `signoff sim` of bench pair on commit 07494a3 (old controller), no
read of pair moved by more than 0.46 mV (the 1.3 V pulse 1.5 us after a 0.3 V one at
ff_hot, -0.43 mV against -0.89 mV).

`make arm-sweep` ran the pair on transistors at the five corners with the spacing from 1.2
to 1.5 us in 50 ns steps on a 0.2 V baseline, and at 1.5 us with the baseline from 0.17 to
0.23 V in 10 mV steps, and on the model at tt with the spacing from 1.25 to 1.5 us in 10 ns
steps. Every pulse of every run was read, within 1.45 mV on transistors and 0.76 mV on the
model (`doc/arm_sweep.md`, plot `doc/plots/arm_sweep.png`; the model's runs were made again
by the table script after a fix of its run folder, with the same controller). The 70
transistor runs took 19.4 CPU-minutes. The pair row now holds over the whole swept window,
1.2 to 1.5 us and 0.17 to 0.23 V.

Bench peak now arms in the controller's new order, wg closing 40 ns before rs opens. In the
CI run of 46c443a against that of 086445e, row peak_error's worst figure moved by at most
0.04 mV, the worst walk sample went from 25.7, 29.7, 15.0, 29.4 and 13.4 ns to 20.6, 26.8,
13.0, 29.4 and 14.9 ns at tt, ss_cold, ff_hot, ss_hot and ff_cold, and row model_agreement,
which compares the model with that bench, from 0.33 to 0.24 mV at worst. We have not traced
why the walk moved.
