# Build time of the model's record

The model bench builds the 10,000-pulse record in Verilator at every corner, since benches
share no results. That build took about 255 CPU-s on this machine and about 6 minutes a
corner in CI, ten times as long as the record itself runs. It now takes 15 CPU-s, and the
record gives the same log, byte for byte, at all five corners.

## Cause

Verilator writes a task or function out again at every call, and it unrolls every loop with
constant bounds. The model had three places where this multiplied its code:

- The built-in fit was a task of 226 calls of `set_parameter`, each with its name parser
  `split_index` inside it twice. The initial block of each cell came to 4.2 MB of C++.
- The READ output's 30-step bisection for the comparator crossing was unrolled, with
  `read_relax` written out at each step, and so was the clearing loop of the fit tables.
- In the shaper, `true_peak`'s 40-step golden section was unrolled with two copies of
  `level_at` a step, in the testbench process that logs the pulses.

The record came to 11.4 MB of C++ in 15 files. gcc spent almost all of the build on the two
4 MB files.

## Fix

The built-in fit is now an array of text lines in the fit file's own form (`name value`).
`load_fit` reads them, or the file named by `+pdh_fit=PATH`, in one loop through one call of
`set_parameter`, so the file and the built-in fit pass the same parser and the same checks.
`model/builtin_fit.py` writes the array. It was run on the lines of the old task (the fit of
commit a97197d at tt), so the values are the same text as before. Every `$fatal` of the
reader still fires, in Icarus and in Verilator, on a missing, empty or garbled file, an
unknown name, an index out of range and a value unset, out of range, not rising or not
positive. `tests/test_model_fit.py` runs each of these against the built-in fit with one
line changed. The check of `levels` against its range now comes before the per-level checks
that index by it.

The bisection, the golden section and the clearing loop carry
`/*verilator unroll_disable*/`, which Icarus reads as a comment. The four Runge-Kutta stages
share one call of `slopes` in a loop. That loop adds the stages in the same order as the
written-out sum did, so the steps give the same numbers.

`benches/verilator.py` passes `VM_PARALLEL_BUILDS=0` to Verilator's make. The testbench is
then compiled as one C++ file, which needs no precompiled headers. This saves about 5 CPU-s
of the 20 that the file-by-file build took after the changes above.

| | before | after |
|---|---|---|
| C++ written by Verilator | 11.4 MB in 15 files | 1.36 MB in 11 files |
| build, user + system | 255.3 CPU-s | 15.2 CPU-s |
| 10,000-pulse run at tt | 24.5 to 25.3 s | 23.4 to 31.9 s |
| build and run at tt | about 280 CPU-s | about 40 CPU-s |

The record's run is the same computation before and after. Its CPU time varied between 23
and 32 s from one run to the next on this machine, for either binary.

## Figures

Every corner was run again with `signoff sim signoff/ullpeak.toml model --corner C -j 2`.
The fit file, `model_agreement.csv` and `record.log` are the same files as in the baseline
run of commit 07494a3, so no figure moved. Every figure is from the model fitted to pdh as
extracted by Magic, with the bias cell's schematic, at the corner, and the agreement
compares it with the transistor peak deck on the same netlist. signoff lists these rows as
met on the schematic, because the bias cell is still one.

| corner | agreement | misses | largest error | rms error | lost |
|---|---|---|---|---|---|
| tt | 0.2782 mV | 0 | 0.760 mV | 0.5810 mV | 1563 |
| ss_cold | 0.2712 mV | 0 | 1.519 mV | 1.2781 mV | 1541 |
| ff_hot | 0.3298 mV | 0 | 1.763 mV | 1.0014 mV | 1585 |
| ss_hot | 0.0514 mV | 0 | 1.680 mV | 1.3868 mV | 1594 |
| ff_cold | 0.1779 mV | 0 | 2.152 mV | 0.6350 mV | 1554 |

The values are the same before and after. The largest move is zero.

## The rest of the bench

The comparator deck kept every node of the cell and the bias through its two DC sweeps and
its 13,000-point transient, and the WRITE deck did the same through its 21 AC sweeps. Both
now save only the vectors that they write (`.save`), which gives the same data files.

| part of the bench at tt | before | after |
|---|---|---|
| comparator deck | 35.2 CPU-s | 25.8 CPU-s |
| WRITE deck (70 operating points, 21 AC sweeps) | 22.2 CPU-s | 20.0 CPU-s |
| turn deck | 32.6 CPU-s | unchanged |
| READ deck | 3.1 CPU-s | unchanged |
| peak deck | 21.8 CPU-s | unchanged |
| fit in Python | 0.5 CPU-s | unchanged |
| model against the peak deck in Icarus | 0.6 CPU-s | unchanged |
| whole bench | 443.7 CPU-s (246 s) | 161.0 CPU-s (116 s) |

Most of the WRITE deck's time goes to operating points, each of which needs 200 to 500
Newton iterations with dynamic gmin stepping. Starting from the previous point would move
the fitted values in their last digits, and this was not tried. The turn deck is limited by
its 2 ns largest step over 26 us.

The other corners' whole bench took 170.5 (ss_cold), 146.6 (ff_hot), 149.5 (ss_hot) and
185.8 CPU-s (ff_cold) after the change.

## How the times were taken

The times are user plus system time from `/usr/bin/time`. They were taken on an 8-core
machine that other jobs shared, with a load of 1 to 3 for the build and the record, and 3
to 12 for the decks. The builds ran Verilator with `-j 2` on the record's sources. The
record runs used the baseline's fit file of each corner. Each deck was a copy of the
baseline's deck at tt, run by `ngspice -b` with one thread. The whole bench before was the
unchanged commit 07494a3 at tt, run under the same `signoff sim` command as after.
