# Reset kick on vth next to an arm

A cell that holds 1.3 V and is reset puts about 2.8 pC into vth through its reset switch.
The benches drive vth from 0.25 V through 1 kOhm, so vth jumps and settles again within
about 100 ns. Bench phase (`make phase-sweep`) prints the largest kick of its run: 105, 77,
127, 65 and 161 mV at tt, ss_cold, ff_hot, ss_hot and ff_cold, settling to within 1 mV in 80
to 180 ns (read off the phase.dat files of `signoff sim signoff/sweep.toml phase` at phase
440n, extracted pdh). An empty cell's C_H follows vth through its own reset switch, so a cell
that lowers rs during the kick keeps part of it. If that level sits above the next peak, the
pulse is lost.

## Failure

The first cell's reset lands on the second cell's arm when the DAQ's read grid has the right
phase against a 1.3 V pulse that is followed 1.5 us later by a 0.3 V pulse. With the
controller of commit 9185407, the first pair of bench phase lost the 0.3 V pulse at phases
400n and 420n of the nine phases from 320n to 480n at tt (`signoff sim` on a scratch copy of
the deck, extracted pdh).

## First attempts

Arms that wait for vth to recover did not do. With rs kept from falling for 10 clocks after
any rising rs (commit cb5e407), bench phase lost the 0.3 V pulse at 440n at tt, and the
second of two 1.3 V pulses at 440n at tt, ff_hot, ss_hot and ff_cold. With 5 clocks it still
lost that second 1.3 V pulse at 420n to 460n at tt, ff_hot, ss_hot and ff_cold. The tail of
the first 1.3 V pulse falls below vth only about 190 ns before the second pulse rises
through it, and the second cell needs about that long to see the tail and arm, so it arms
as the second pulse rises (bench pair prints an arm margin of -37 to -77 ns there and the
pulse is still captured). Any delay of that arm loses the pulse.

## Fix

The reset waits instead of the arm. A read-out cell that gets its reset while the other cell
is empty or arming goes to a waiting state (os low, rs still low, C_H kept) and is released
as soon as the other cell has armed, when that cell's reset switch is already open. The
5-clock recovery after any rising rs stays as a guard where the wait does not apply: in test
mode, where leaving a cell releases the others, and for the refresh of an armed cell, which
now waits for it as well. With
this controller, bench phase at phases 400n to 460n gave no miss at any of the five corners,
with errors of 0.71 to 1.67 mV.

## Phase sweep

`make phase-sweep` on commit 79fb651 ran bench phase at the 16 phases from 300n to 600n, in
which the first cell's reset moves from before the second cell can arm to after it has
armed, at all five corners (80 runs, extracted pdh, no mismatch). No pulse was lost or
misread in any run. The largest errors of the four pulses were:

| corner | largest error over the phases | vth kick | arm margin of the second 1.3 V pulse |
|---|---|---|---|
| tt | 0.71 to 0.77 mV | 105 mV | -57 ns |
| ss_cold | 1.42 to 1.52 mV | 77 mV | -37 ns |
| ff_hot | 0.96 to 1.04 mV | 127 mV | -77 ns |
| ss_hot | 1.64 to 1.69 mV | 65 mV | -77 ns |
| ff_cold | 1.65 to 1.67 mV | 161 mV | -57 ns |

CI runs the phase that lost the 0.3 V pulse before the fix as the fourth pair of bench pair
(1.3 V at 16.6 us, 0.3 V 1.5 us later, the read grid 400 ns after the first peak).

## Phase sweep with the arm on the tail

With the arm on the tail (arm-window note) the second cell arms right after the first
capture, long before the read grid's reset of the first cell, and a reset now waits while
the other cell tracks. `make phase-sweep` on commit e705a54 (80 runs, extracted pdh, no
mismatch) read every pulse at every phase and corner, and every pk_fnd rise had its
capture. The largest errors over the phases were 0.72 to 0.83 mV at tt, 1.43 to 1.58 mV at
ss_cold, 0.97 to 1.12 mV at ff_hot, 1.63 to 1.70 mV at ss_hot and 1.51 to 1.57 mV at
ff_cold, and bench phase printed an arm margin of about +940 ns. The sweep took 47.6
CPU-minutes.
