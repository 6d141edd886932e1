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

# Unpiled pulse lost when the held cell is released just before it

With the stand-down above, the same sequence still lost its unpiled pulse at ff_hot when
the DAQ released the held cell 0.4 to 0.6 us before that pulse's peak, that is with the
grid ticking between 0.10 us before and 0.05 us after the first peak. Bench after_pile has
no such case: its grids sit at other phases, its third pulses are small, and each case
starts from the state that the one before left.

## Cause

Traced at ff_hot with a 1.3 V third pulse and the grid 0.10 us ahead of the first peak
(`signoff sim signoff/sweep.toml release_phase` with amp=1.3 and phase=100n, with the
controller of commit f36e0b2, extracted pdh).
Cell 0 held the 1.0 V pulse until the reset at 2.75 us, and cell 1, parked past its walks,
sat at 0.96 V. Cell 0's pk stayed low while the cell came back from READ, so it never
showed the input below vth before the third pulse crossed vth at 2.89 us. Cell 1 stood
down only once cell 0 had settled, at 2.99 us with the input at 0.48 V and rising. Its
reset kicked vth, so cell 0 handed off only at 3.11 us, with the input at 0.94 V on the
steep part of the rise. That arm was not from rest and kept its pump window, and the low
run up to the peak at 3.30 us did not outlast the window by three samples. The peak was
taken for a pump and the cell parked. Cell 1, left armed at 0.96 V, would have taken the
pulse. With a 0.3 V third pulse the same chain handed off at the top of the pulse.

The same release also loses the pulse when both cells are full at the pile, with no cell
parked: the released cell settles for 8 clocks, arms with the input already well above
vth and is not from rest, so a 0.9 to 1.3 V pulse that peaks within 13 clocks of the
handoff is taken for a pump.

Bench after_release holds the six cases in which the issue found the loss or its
neighbours: third pulses of 1.3, 0.3 and 0.9 V, 1.5 us after the pile, with the grid at
-0.10, +0.02 and +0.05 us against the first peak, and a 1.3 V pulse 1.6 us after it. Each
case starts once the last one's third pulse has been read and its cell released. With the
controller of commit f36e0b2 it missed 1, 2, 2, 2 and 1 pulses at tt, ss_cold, ff_hot,
ss_hot and ff_cold (`signoff sim` on the extracted pdh, scratch copy of that commit with
the new deck and rows): the 0.3 V pulse with the grid at +0.02 us at tt and ff_cold, and
the 1.3 V and 0.3 V pulses with the grid at +0.05 us at the other three corners.

## Fix

The cell did not change. pdd_ctrl now works as follows.

- A parked cell past its two timed walks stands aside: it stays armed, and the other cell
  arms beside it as soon as it is empty. The parked cell stands down once that arm is past
  its window and quiet, so its reset kicks vth while the new cell's rs is already open.
  A pulse that rises through the parked C_H is still taken by one of the two.
- Any empty cell arms RECOVER_CLOCKS (4) after it empties instead of 8, once its comparator
  follows the input again, so a cell released 0.4 us before a peak hands off about 200 ns
  after the reset.
- An arm is from rest when pk is high on two samples taken at least 40 ns after wi closed,
  in EMPTY, in the track or up to the first sample taken after the handoff, and such an arm
  is not parked for the low samples before them. Samples from before EMPTY, which the
  synchroniser still holds, no longer count.
- Once a late run has ended in the window, C_H stands above the input, so a new low run
  within the window is a rise and qualifies on three samples.
- If both armed cells see a peak on one clock, the cell standing aside yields. The cell
  that does not close drops its event, is parked and starts its timed walks over.

The model's record now counts a cell as armed for a pulse if it was armed 100 ns before the
peak or arms in those 100 ns, and a pulse met by both cells armed may be read from either.

## Designs tried

Each ran on `signoff sim` with the extracted pdh, on the model's record at five corners
(`benches/record.py` with the fits of `signoff sim` of bench model), or on both.

1. Stand aside, with the other cell arming on its first empty clock beside a parked one and
   rest taken from EMPTY samples only. Eleven single-case runs of the issue's table and its
   neighbours were read at ff_hot, but with both cells full at the pile, 0.85 to 1.1 V
   pulses with the grid at 0.05 us were lost at tt and ff_cold: the released cell armed
   after settling, on the rise, and its low run did not outlast the window.
2. The rise after a pump added. Those pulses were read, but the recovering pk of an arm on
   the first empty clock looked like a pump: at ff_hot, with a 0.3 V pulse and the grid at
   0.10 us, the new arm parked, walked as the pulse rose and lost it.
3. Every arm after 5 empty clocks, with the aside flag raised as soon as the second walk
   handed off. pair_margin lost the second 1.3 V pulse on the 0.22 V baseline at ff_hot and
   ff_cold. In the model-cell testbench such a walk below vth unparked the cell inside its
   window, which left two unparked cells writing. The aside flag now waits for the window
   to close, and pair_margin passed at both corners.
4. The record then missed 76, 74, 79, 64 and 86 pulses. Most were its own bookkeeping: the
   score wanted one armed cell. The rest were a cell that yielded at a peak and sat there
   with its walks spent (tt), stale samples from READ counted as rest so that a tail arm's
   pump was taken as a peak (ss_cold, five piled reads), and a cell that armed 40 ns before
   the top of a pile and read it while the record counted that pile as lost (ff_hot,
   ff_cold). The walks now start over, rest needs samples from EMPTY, and the record counts
   late arms.
5. Bench after_release with that design lost the 0.3 V pulse with the grid at +0.02 us at
   ff_hot and the 1.3 V pulse with the grid at +0.05 us at ss_hot. In both the released cell
   armed with both cells full. The first had its pk high only on samples too early to count
   before it left EMPTY; the second handed off one clock too late for its low run to
   outlast the window. Arms now come after 4 clocks, with rest read through the track and
   the early samples.
6. The sweep at ff_hot then lost the 0.3 V pulse with the grid at 0.20 and 0.25 us. The
   released cell armed while the pile's tail crossed below vth, its pk went high only at the
   handoff, and the low samples of its track parked it, so its first walk met the pulse.
   Rest is now also read on the first sample after the handoff, and an arm that shows it
   there is not parked. This is the design kept.

## Results

With the design kept (the controller of commit 57322f9), all from `signoff sim` on the
extracted pdh, the record from the model. A later commit folded the rest check on the
early samples into the parking rule, which gives the same decisions; the CI runs since
repeat every bench below except the sweep.

- Bench after_release: no miss at any corner; the largest errors of its third pulses are
  0.69, 1.41, 0.69, 1.63 and 1.17 mV at tt, ss_cold, ff_hot, ss_hot and ff_cold.
- Bench after_pile: no miss, largest errors 0.54, 1.29, 1.17, 1.47 and 1.34 mV (1.74 and
  1.39 mV at ff_hot and ff_cold before). Benches pair, pair_margin and top: no miss, errors
  within 0.01 mV of before. Benches tester and ctrl_smoke gave the same figures. Every
  pk_fnd rise had its capture.
- The sweep of the grid over one read period (bench release_phase, 50 ns steps, third
  pulses of 0.3, 0.9 and 1.3 V, 60 runs a corner): at ff_hot every pulse was read, within
  1.48, 1.39 and 0.70 mV for the three heights. The controller of f36e0b2 lost six of these
  60 at ff_hot (the 0.3 V pulse with the grid 0 us ahead, the 0.9 V pulse at 0 and 0.05 us,
  the 1.3 V pulse at 0, 0.05 and 0.10 us). At ss_hot the design kept read 59 of 60, within
  2.06, 1.42 and 1.73 mV, where the controller of f36e0b2 lost seven (0.3 V at 0.30, 0.35
  and 0.95 us, 0.9 V and 1.3 V at 0 and 0.95 us).
- The one loss at ss_hot is a 0.3 V pulse with the grid 0.70 us ahead, listed in
  `signoff/pending` as release:walk_race until the repair of the next section. The cell parked on the pile's tail started its
  second timed walk at 3.01 us, as the pulse began to rise, and handed off at 3.13 us with
  the input at 0.278 V, so the low run up to the peak at 3.29 us did not outlast the walk's
  window. The other cell held the pile's second pulse until 3.15 us. With the controller of
  f36e0b2 the first walk handed off below vth and unparked the cell, which then took the
  pulse; with the earlier arm it handed off at 0.255 V, parked again after a 26 ns pump,
  and so walked a second time.
- The model's record at five corners misses nothing, with the same largest and rms errors
  as before except the largest at ff_hot (1.94 against 1.76 mV). It loses 54, 52, 55, 51
  and 53 piled pulses, where the count before was 96, 95, 93, 94 and 94 with the old
  bookkeeping.
- The directed testbench holds 1406 checks (the arm beside a parked cell and its
  stand-down on a quiet input and on a tail, a rise after a pump of one to three samples,
  and the two cells' peaks stepped by two clocks either way), and the model-cell testbench
  passes its 553. The planted faults late_flag_never_set and fifo_pops_newest give 310 and
  234 failures on patched copies (`python3 benches/logic.py`).

# Unpiled pulse lost when a parked cell's timed walk meets its rise

The release sweep above ran at ff_hot and ss_hot only. Run at all five corners with 10 ns
steps of the grid from 0.60 to 0.80 us (540 runs: the grid at 0 to 0.95 us in 50 ns steps
and those steps, third pulses of 0.3, 0.9 and 1.3 V; bench release_phase with
`signoff sim`, extracted pdh, the controller of commit c1b7c6e), it lost 13 runs, all
with the 0.3 V pulse: at tt with the grid 0.70, 0.71, 0.72, 0.73 and 0.95 us ahead, at
ss_cold and ss_hot at 0.70 and 0.71 us, at ff_cold at 0.68, 0.69, 0.72 and 0.73 us, and
none at ff_hot. The deck's clock rises 6.7 ns into its period; with it the case of 0.72 us
at ss_cold is read (0.84 mV) and the one of 0.70 us is lost.

## Cause

Traced at ss_cold with the grid 0.70 us ahead. Cell 0 takes the 1.0 V pulse, cell 1 the
piled 1.3 V pulse, which it holds until the DAQ's reset at 3.15 us. Cell 0 is released at
2.15 us, arms on the pile's tail and is parked. Its first timed walk hands off at 2.69 us
with the input at 0.255 V and parks it again after a short pump. Its second walk starts at
3.01 us with the input at 0.241 V, below vth, and its track hands off at 3.13 us with the
0.3 V pulse at 0.278 V and rising. pk is low from 3.11 us to 3.33 us, just past the peak,
which is ten samples after the early ones: one short of the eleven by which a run must
outlast the window. The peak is taken for a pump, and cell 1, released 0.14 us before it,
arms after it.

A walk's track lasts at least six clocks, vth's recovery from its own reset, and starts
with the OTA on its high rail, since the cell was quiet. If pk is still high on two samples
taken 40 ns or more after rs closed, the OTA has not yet answered the input: it stood below
vth, or too little above it to move the OTA that soon, and the pump after the handoff is
short. Over the 540 runs, every pump after such a walk's handoff, a low run that ends with
no pulse rising, lasted at most three samples past the early ones (the longest at ss_hot,
0.9 V pulse, grid 0.30 us ahead: 59 ns). The eleven that the window asks are set by the
pump of an arm from EMPTY, whose OTA comes back from READ, and by a walk whose loop may sit
at its rail on a steep input.

## Fix

pdd_ctrl only. After the handoff of a walk or refresh whose pk was high on two samples
taken at least 40 ns after rs closed, in the track or up to the first sample after the
handoff, a low run qualifies once it has outlasted NEAR_PUMP_CLOCKS (3) by the three
qualifying samples, six in all, against the window's eleven. A shorter run is a pump and
parks the cell as before. Other walks, the window itself and the walks' timing are
unchanged.

## Designs tried

Each ran with `signoff sim` on the extracted pdh, on bench release_phase at the five
corners, and on the model's record where the item says so.

1. The fix above. With the 0.3 V pulse at 0.68 to 0.73 and 0.95 us (35 runs) it read every
   pulse but three: at ff_cold 0.68 and 0.69 us, and tt 0.95 us. Its sweep and record are
   under Results.
2. As 1, and a walk that saw pk high 40 ns into its track is the last timed walk, so the
   cell stands aside with C_H there. It read those ff_cold cases, but the sweep of 540 runs
   lost tt at 0.95 us and three cases at ss_hot, with the grid 0.76, 0.77 and 0.80 us ahead:
   the first walk had shown pk high for 78 ns while the input fell from 0.33 V, and left
   C_H 25 mV above vth. The 0.3 V pulse rose through C_H with the OTA on its high rail, the
   loop overshot, and the pulse read 4.19 mV high.
3. Every walk's and refresh's handoff qualifies on six samples, with no test of pk in the
   track. The sweep of 540 runs read every pulse but the three of design 1, but the model's
   record with the fits of the CI run of commit 120cc06 read two piled pulses at ss_cold
   4.5 and 5.1 mV above the tops of their piles, which the record counts as misses: a walk
   handed off on the steep rise of a pile's second pulse, with the loop at its rail, and
   six samples took that peak before the loop had left it.
4. As 3, with the second timed walk as soon as the first one's window has closed (200 ns
   after its handoff instead of 320 ns). It read the ff_cold cases too, and at tt and
   ss_cold the sweep lost only tt at 0.95 us (216 runs), but the model's record with its
   built-in typical values missed a 0.50 V pulse 1.8 us after a 1.44 V pile: walking sooner
   moves the race to other pulses. The sweep at the other corners was stopped.

Design 1 is kept.

## What stays open

- ff_cold with the grid 0.68 and 0.69 us ahead (rows walk_race_top_misses and
  walk_race_top_error). The second walk starts at 3.03 us with the input at 0.247 V, just
  below vth, and hands off at 3.15 us 18 mV below the top of the 0.3 V pulse (0.302 V).
  The handoff pumps C_H from 0.282 to 0.298 V, past the rest of the rise, as the arm pump
  does; the input then stands 2.3 mV above C_H at the top, which the OTA on its high rail
  never answers, so pk does not fall and the pulse is lost. Nothing that pk shows before
  that walk tells it from the case of design 2, where the second walk is needed, and
  designs 2, 3 and 4 were the attempts at it.
- tt with the grid 0.95 us ahead (rows release_race_misses and release_race_error). No walk
  is involved. Cell 0 is released at 2.91 us with the input at 0.222 V; its OTA's output
  falls to 0.28 V as C_H is reset and climbs only to 0.91 V before the 0.3 V pulse crosses
  vth at 3.04 us, so pk never rises while the cell is empty, and the arm that hands off at
  3.11 us (input 0.273 V) counts as a tail arm. Its low run ends at 3.32 us, ten samples
  past the early ones, one short of the window. The controller of c1b7c6e lost it too. It
  was mended later (the section on a release as the pulse rises, below).

Both stayed in `signoff/pending` with their best figures, one miss in each run at one
corner; the first one stays there.

## Results

With the design kept (the controller of commit e5a7ebf):

- The sweep of 540 runs (`signoff sim` on the grid of `make release-sweep`): 537 read.
  Largest errors of the 0.3, 0.9 and 1.3 V pulses: 1.25, 0.70 and 0.85 mV at tt; 1.21,
  1.66 and 1.66 mV at ss_cold; 1.48, 1.39 and 0.70 mV at ff_hot; 2.06, 1.42 and 1.73 mV at
  ss_hot; 1.43, 0.36 and 0.35 mV at ff_cold.
- The arm sweep's transistor runs (`signoff sim` of bench arm, 7 spacings and 7 baselines
  at five corners): every pulse read, the largest error 1.45 mV.
- The model's record with the fits of the CI run of commit 120cc06: no miss at any corner,
  and 54, 52, 55, 51 and 53 piled pulses lost at tt, ss_cold, ff_hot, ss_hot and ff_cold,
  as with the controller of c1b7c6e.
- The directed testbench holds 1542 checks (a walk that hands off on a rise, with pk
  falling one clock before the handoff, on it or three clocks after it, or from the
  track's first clock as on a tail, one sample short of qualifying and just qualifying,
  at each timed walk), and the model-cell testbench passes its 553. Planted fault
  late_flag_never_set now gives 342 failures on a patched copy (`python3
  benches/logic.py`), fifo_pops_newest 234.

# Unpiled pulse lost when the DAQ resets late in its microsecond

A DAQ that reads on its 1 MHz grid but resets 0.9 us after each read, instead of the
benches' 600 ns, loses the unpiled pulse of the release_phase case with the grid 0.2 us
ahead of the first peak.

## Cause

The cell holding the first peak is read at the second tick and released 0.35 us before
the third peak. Traced at ff_hot with a 0.3 V pulse: cell 0 is released at 2.95 us, arms
at 3.11 us on the rise (input 0.272 V), and its pk, low since its last capture, never rose
while it was empty, so the arm is not from rest. pk rises at the peak, 3.35 us, inside the
pump window, and the peak is taken for the arm's pump: no pk_fnd.

## Fix

None in the circuit or the controller. The datasheet's readout row names the reset rising
600 ns after read that the record, the grid benches and the release sweep use, and its
handshake text says that a later reset can lose such a pulse.

## Results

Bench release_phase with its reset moved to 0.9 us after each read, the grid 0.2 us ahead
and the third pulse 1.5 us after the pile, run once outside CI with `signoff sim` on
commit cc81afb (extracted pdh, schematic bias): the 0.3 V pulse is lost at tt, ss_cold,
ff_hot and ss_hot and read at ff_cold; the 0.9 V pulse is lost at ff_hot, ss_hot and
ff_cold and read at tt and ss_cold. With the reset at 600 ns the same cases are read at
every corner (the release sweep above).

# Unpiled pulse lost when the DAQ releases the held cell as the pulse rises

With the pile's two pulses 0.50 or 0.55 us apart instead of 0.6 us, the 0.3 V pulse 1.5 us
after the pile was lost at every corner. With the grid 0.97 to 1.00 us ahead of the first
peak, the tick just after that peak comes before valid, so the first peak is read a
microsecond later and its cell is released 0.31 to 0.37 us before the third peak. Bench
release_phase takes the gap between the pile's peaks as its parameter pile, and rows
release_pile_misses and release_pile_error (pile 0.50 us, grid 0.97, 0.98, 0.99 and
1.00 us ahead) and release_pile_spaced_misses and release_pile_spaced_error (pile 0.55 us,
grid 0.98 us ahead) hold the cases at every corner. With the controller of commit 79919f2
they lost the pulse at tt and ss_cold with the pile 0.50 us apart and the grid 0.97 or
1.00 us ahead and with the pile 0.55 us apart, at ff_hot and ss_hot in all five cases, and
at ff_cold with the pile 0.50 us apart and the grid 0.97 to 0.99 us ahead (`signoff sim` on
a scratch copy of 79919f2 with the new deck, rows and cosim delay, extracted pdh).

## Cause

Traced at tt with the pile 0.55 us apart and the grid 0.98 us ahead (controller of commit
79919f2, extracted pdh). The DAQ's reset rises at 2.82 us and rs closes at 2.87 us. C_H
falls from 1.0 V to vth by 2.95 us with wi still open, so the OTA follows it down as a
follower and ends at 0.27 V. wi closes at 2.96 us with vin at 0.240 V, 10 mV below vth. The
OTA's output climbs only to 0.75 V, against the comparator's trip near 1.2 V, before vin
crosses vth at 2.99 us and turns it down, so pk never rises while the cell is empty. The
arm hands off at 3.07 us with vin at 0.277 V and counts as a tail arm, and pk rises at
3.27 us inside the pump window, so the peak is taken for the pump. With the pile 0.50 us
apart the pulse comes 50 ns sooner against the release and has crossed vth before wi
closes.

## Fix

pdd_ctrl only (the quick arm). A released cell kept wi open for its four release clocks
because closing it connects the OTA input, still at the held level, to the shared vin
(design review, R2-2). That only matters to a cell near its peak, so when no other cell
writes, wi now closes with rs and the OTA compares vin with C_H as C_H falls to vth. If the
two samples that reach EMPTY are high, the input stood below the falling C_H, and the cell
arms on its first empty clock: 7 clocks from the release to the handoff instead of 10. The
two samples come from an OTA on its high rail and fit a tail a little above vth as well,
so such an arm counts as near, as a walk whose OTA stayed high does: a low run after its
handoff qualifies on six samples, and a shorter one is a pump that parks the cell. With pk
low the cell arms 4 clocks after emptying as before, and a release while the other cell
writes keeps wi open as before.

## Designs tried

Each ran with `signoff sim` on the extracted pdh, on the 40 runs of the two piles at the
four grid phases and five corners, on the whole sign-off of the tree, or on the logic
bench, as each item says.

1. wi closed with rs when no other cell writes, the arm timing unchanged (cosim delay
   1 ns). The pile 0.55 us apart was read in all 20 runs, the pile 0.50 us apart in 3 of
   20. At tt with the pile 0.50 us apart and the grid 0.98 us ahead the handoff came at
   3.077 us with vin at 0.290 V, and its pump took C_H to 0.304 V, past the pulse's
   0.302 V top, so pk never fell again.
2. As 1, and such a release arms on its first empty clock whatever pk shows, its high
   samples counting as an arm from rest. Every one of the 40 runs read the pulse (one
   capture at ss_hot lost its pk_fnd to d_cosim, cosim output delay note). The whole
   sign-off failed pair at ss_cold, the model's record at ss_hot (2 misses) and the model-cell
   testbench (8 checks). In pair, cell 0 was released on the tail of a 0.3 V pulse 20 mV
   above vth. Its OTA stayed on its high rail as C_H fell below vin, the arm counted as
   from rest, and the short pump that followed was read as a 0.252 V peak. In the
   testbench, a cell released on a 1.29 V pile armed three clocks sooner, and its second
   timed walk met the rise of the 1.0 V pulse piled on it and took that peak for its pump.
3. As 2 with the samples counting as near: the testbench failed the same 8 checks. Arming
   early only with two high samples and one clock later, so that they come from later in
   the release, passed the testbench, but lost the pulse at ff_hot and ff_cold with the
   pile 0.50 us apart and the grid 0.97 us ahead, where the handoff 20 ns later pumped C_H
   past the top.
4. As 3 with the arm on the first empty clock, and only after a release that closed wi on
   its first clock, so that both samples come from after wi closed. This is the design kept.

## Results

With the design kept (the controller of commit 2d136c8); the transistor figures come from
`signoff sim` or the CI run on the extracted pdh:

- Rows release_pile_misses and release_pile_spaced_misses (25 runs in the CI run of commit
  2d136c8) read the 0.3 V pulse at every corner, within 0.55, 0.78, 1.66, 1.07 and 1.63 mV
  at tt, ss_cold, ff_hot, ss_hot and ff_cold. That run met every row but those of the cases
  still lost (below, and row walk_race_top_misses), and the model's record missed nothing, with
  54, 52, 55, 51 and 53 piled pulses lost as before.
- The release sweep, now over piles 0.50, 0.55 and 0.60 us apart and with the grid also at
  0.96 to 0.99 us (`make release-sweep`, 1800 runs), read 1730. With the pile 0.60 us apart
  it lost only the two cases of row walk_race_top_misses. The 68 other losses are of two
  kinds, and rows release_steep_*, release_steep_spaced_*, walk_race_pile_*,
  walk_race_pile_spaced_* and walk_race_pile_steep_* now hold each of their cases at every
  corner.
  - 0.9 and 1.3 V pulses when the held cell is released about 0.3 us before their peak,
    with the pile 0.50 us apart and the grid 0.95 to 1.00 us ahead (8, 10, 9, 8 and 9 of
    12 cases at tt, ss_cold, ff_hot, ss_hot and ff_cold), or 0.55 us apart (1.3 V at
    ss_cold and ss_hot, 0.9 V at ff_hot). The input already stands 0.2 to 0.4 V above vth
    as the cell is released, so pk shows it above C_H and no quick arm comes. The handoff
    comes 90 to 150 ns before the peak, and the low run up to it is taken for the tail
    arm's pump.
  - Timed walks that meet a pulse's rise, as in row walk_race_top_misses: a 0.3 V pulse at
    ff_hot and ff_cold with the pile 0.50 us apart and the grid 0.76 to 0.79 us ahead, or
    0.55 us apart and 0.72 and 0.73 us ahead, and a 0.9 V pulse at ss_cold with the pile
    0.55 us apart and the grid 0.76 and 0.77 us ahead. Traced at ff_hot with the grid
    0.76 us ahead: the parked cell's walk starts at 2.96 us as the pulse rises and hands
    off at 3.07 us with the input at 0.289 V, and the handoff pumps C_H to 0.306 V, past
    the 0.303 V top.
  The controller of 79919f2 lost the cases that were checked on a scratch copy with the new
  deck: at tt the 0.9 V pulse with the grid 0.95 to 0.97 us ahead, at ss_cold the 0.9 V
  pulse with the grid 1.00 us ahead (pile 0.50 us) and 0.76 and 0.77 us ahead (pile
  0.55 us), and at ff_hot the six 0.3 V walk cases. Largest errors of the pulses read, for
  0.3, 0.9 and 1.3 V: 2.32, 1.11 and 0.67 mV at tt; 0.98, 1.45 and 1.46 mV at ss_cold;
  1.66, 1.39 and 0.87 mV at ff_hot; 2.02, 1.39 and 1.61 mV at ss_hot; 1.71, 0.80 and
  0.78 mV at ff_cold.
- With the DAQ resetting 0.9 us after each read (the section above, same deck edit), the
  0.3 V pulse is now lost at ff_hot alone and the 0.9 V pulse at ss_cold, ff_hot and
  ff_cold. There the other cell is parked above the pile's tail, so the release keeps wi
  open and no quick arm comes.
- The flow's block grew from 702 to 765 cells, and its power at the record's activity from
  360 to 425 uW, 119 to 176 uW of it in the clock tree (bench `flow` of that CI run). The
  whole circuit comes to about 601 uA at tt, against the specification's 720 uA.
- The directed testbench holds 1585 checks (a release beside a held cell closing wi with
  rs, a monitor that wi never closes at a release beside a writing cell sooner than
  RELEASE_CLOCKS, the quick arm on high samples and the arm after RECOVER_CLOCKS on low
  ones, each with a low run one sample short of qualifying and one that qualifies), and the
  model-cell testbench passes its 553. Planted faults late_flag_never_set and fifo_pops_newest give
  344 and 250 failures.

## What stays open

- The steep pulses above (rows release_steep_misses and release_steep_spaced_misses), lost
  with the grid this far ahead of the first peak, in us:

  | corner | 0.9 V, pile 0.50 us | 1.3 V, pile 0.50 us | pile 0.55 us |
  |---|---|---|---|
  | tt | 0.95 to 0.97 | 0.95 to 0.99 | none |
  | ss_cold | 0.95 to 0.97, 1.00 | 0.95 to 1.00 | 1.3 V at 0.95 to 0.99 |
  | ff_hot | 0.96 to 1.00 | 0.96 to 0.99 | 0.9 V at 0.96 and 0.97 |
  | ss_hot | 0.95 to 0.97 | 0.95 to 0.99 | 1.3 V at 0.95 to 0.97 |
  | ff_cold | 0.96 to 1.00 | 0.96 to 0.99 | none |

  Two designs read more of them. Design 2 above read the ten cases at tt with the pile
  0.50 us apart and the grid 0.95 to 0.99 us ahead, but misread a tail elsewhere. A fifth
  design armed every release beside a held cell at once, counting its high samples as near
  and holding its first timed walk back by the three clocks gained, so that a tail arm's
  walks keep their old times. The model-cell testbench passed (the directed one would have
  needed its walk times moved), and 45 runs of the 0.3, 0.9 and 1.3 V pulses with the pile
  0.50 us apart and the grid 0.95, 0.97 and 0.99 us ahead read every pulse at tt, ff_hot
  and ff_cold, but lost six at ss_cold and ss_hot (0.9 V at 0.95 and 0.97 us at both,
  1.3 V at 0.95 us at ss_cold and 0.97 us at ss_hot). It was not taken further. An arm
  that sees the input above C_H cannot tell a rise from a tail, and a tail arm's pump can
  last as long as the rest of such a rise.
- The walks above (rows walk_race_pile_misses, walk_race_pile_spaced_misses and
  walk_race_pile_steep_misses), with the cause of row walk_race_top_misses. No repair has
  been tried on them.
