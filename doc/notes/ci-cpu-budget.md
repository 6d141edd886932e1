# CI within a two-core machine's time

CI runs `make test` on a fresh clone: the builds, the controller's Icarus testbench, the
unit tests and then `signoff run` on `signoff/pdh.toml` and `signoff/ullpeak.toml`, which
spreads the benches over every core it may use. A machine of this project may have only two
cores and CI stops at 120 minutes, so what counts is the CPU time of the whole run, not its
wall time on the eight cores we have here. `.ci/run` now ends by printing its wall time and
its CPU minutes (bash's `times` over everything it ran), and it fails a run that used more
than 150 CPU-minutes.

## Cause

Nearly all of the time went to four things, none of them the circuit:

- The model bench built the 10,000-pulse record in Verilator at every corner, and the fit
  reader's tasks were written out at each of some 230 call sites (record-build-time note).
- The whole-circuit decks with pdd_ctrl in d_cosim spent most of their time points on the
  clock's four breakpoints a period and ran past their last read (cosim-deck-time note).
- The peak, settle and droop decks took a 2 ns or 20 ns step through their holds and resets,
  not only where the figure is made (peak-deck-time note).
- The faults check reran pair at five corners for a fault that no row catches.

## Fix

Each deck keeps every case, pulse, read, corner, sample and row, and each figure moved by
less than 0.05 mV or 0.5 ns (the three notes above give them run by run). The faults now
run on the cheapest row that catches them:

| fault | row | figure on the patched copy | bench cost, five corners |
|---|---|---|---|
| bias_ota0_units_on_ota1 | follower_phase_margin | 49.3 deg at ff_hot (2 of 5 corners below 55) | about 36 CPU-s |
| hold_dummies_on_wgb | record_rms_error (tt only) | 4.73 mV against 2 mV | one model run, about 160 CPU-s |
| hold_capacitor_unit_left_out | write_loop_phase_margin, not caught | 53.7 deg at ff_hot against 45 (63.4 without it) | about 20 CPU-s |
| fifo_pops_newest | logic_bench | 87 failures | one logic run |

Row settle catches the bias fault too (281 ns at ss_hot), but its bench costs more (about
42 CPU-s against 36 on the same patched copy). For the hold dummies fault the benches droop,
settle, writeloop and follower were run on a patched copy at five corners and none came near
its limit: droop 8.74 against 8.24 mV/ms, and settle, writeloop and follower within 0.1 ns
or 0.1 deg of the cell as built. The rows that read a held peak on
transistors (peak, tester, pair, top) run at five corners, so each would cost more even
where it catches the fault. The hold capacitor fault moves the write loop's
phase margin by 9.7 deg for 20 CPU-s, where it moves pair's error by 1.9 mV for about 5.5
CPU-minutes, so it now stands on writeloop, still as a listed miss.

## Run

Both runs are `.ci/run` on a fresh clone with an empty HOME on this eight-core machine, with
nothing else running. Before is commit 07494a3 with only the timing lines of the new
`.ci/run`. Bench minutes are the run folders' wall times summed, which is close to their
CPU time because each run holds one core.

| | before | after |
|---|---|---|
| CI wall time | 24.5 min | 10.3 min |
| CI CPU time | 141.4 min | 54.0 min |
| model, five corners | 32.3 min | 11.6 min |
| peak, 55 runs | 19.8 min | 7.1 min |
| tester, five corners | 18.0 min | 6.9 min |
| pair, five corners | 13.3 min | 5.3 min |
| top, five corners | 11.6 min | 7.1 min |
| flow | 5.9 min | 3.7 min |
| faults check (wall) | 402 s | 109 s |
| drawn pdh alone, its peak row (wall) | 156 s | 46 s |

The after column is the CI run of commit 81b1b0a. The CI run of commit 086445e, whose
benches are the same, gave the same values in 9.2 minutes and 47.5 CPU-minutes. The flow did not change, and its minutes
follow the load beside it, as do the others. Top came to 0.62 of its old time in that run
and to 0.49 in the CI run of commit ea7fc26, which had the same decks. Timed with
`/usr/bin/time`, four runs side by side on an otherwise idle machine, its run folders of these two
CI runs took 105.4 and 50.8 CPU-s at ff_hot and 100.3 and 44.0 CPU-s at ss_hot (0.48 and
0.44), and the cosim-deck-time note has 0.49 at tt and 0.44 at ss_cold. The new decks lose
more to a busy machine than the old ones did.

The design review (row DR36) quotes 269 CPU-minutes for the same commit on another
machine, so the CPU time of a two-core machine can be about twice what this one prints.

## Over the budget again with bench after_pile

The CI run of commit 96c7d1e, the first with bench after_pile, used 152.1 CPU-minutes and
failed. The same decks had become slower on the machines that run CI: at tt bench pair took
184 CPU-s in a batch of six, where the table above has 5.3 minutes for all five corners.
The whole-circuit decks now take their clock as a digital event with no breakpoint, which
halves their CPU time (about 81 CPU-minutes at five corners before, 40 after) and moves no
read off tt by more than 0.01 mV (cosim-deck-time note, "The clock as a digital event").

## Left open

- At ff_hot a capture depends on how long the cell sat in reset after its last read: with
  300 ns of reset instead of the peak deck's 1.5 us the next pulse reads up to 0.28 mV high,
  because two OTA nodes recover slowly from READ. The controller resets a cell for less
  than that (reset-time note). No row judges it yet.
- An armed cell at ff_hot still settles for about a microsecond after its arm: cutting 1 us
  from the pair deck's gaps moved its reads by up to 0.23 mV, so the gaps stay.
- The same decks and design took 118.4, 106.5 and 139.6 CPU-minutes in the CI runs of
  commits a4aecd5, e2ae7b2 and 463eb86, on 8 cores with 18.5 to 22.4 minutes of wall time.
  The last leaves about 10 CPU-minutes below the 150 that `.ci/run` allows.
- Bench after_release (six cases, 26.9 us) took 54 to 76 s a corner, about 5.5 minutes in
  all, in the CI run of commit 3977078 (its run folders' wall times, each run on one core).
  No other deck was made cheaper for it. That run took 61.6 CPU-minutes in 10.5 minutes of
  wall time, the run of commit 57322f9 before it 59.4 and the run of commit 6b06196 61.1;
  added to the worst run above, the bench would leave about 4 CPU-minutes below 150.
- Bench flow now also runs the model record's first 100 pulses on the routed netlist in
  Icarus for its power report's activity, 17.9 s in the CI run of commit 661f8bb, which
  took 66.4 CPU-minutes in 12.1 minutes of wall time (controller-power note, "At the
  record's switching").
