# Whole-circuit decks at half their CPU time

The benches tester, pair, top and phase run pdd_ctrl in d_cosim beside the extracted pdh
cells and the bias tree. Their CPU time follows the number of time points, and in these
decks nearly every time point comes from the 50 MHz clock rather than from the analog
circuit. We now draw the clock so that it costs one breakpoint a period, draw the DAQ pins
without breakpoints, let ngspice use the analog benches' truncation tolerance and a 4 ns
maximum step, and end each run at its last read. No case, pulse, read, corner or row was
dropped, and every case keeps its timing.

## Cause

With the clock as `pulse(0 vdd 5n 1n 1n 9n 20n)`, every period held four breakpoints, the
two corners of each 1 ns edge. After a breakpoint ngspice cuts the step to a tenth of the
smaller of the last step and the distance to the next breakpoint, and then doubles it back,
so a quiet period took 26 time points (5.0, 5.1, 5.3, 5.7, 6.0, 6.08, 6.24 ns and so on).
XSPICE also lowers trtol from 7 to 1 in any deck with A devices (the log line "Reducing
trtol to 1 for xspice 'A' devices"), the read and reset pulses added four more breakpoints
a microsecond each, and every run went on for 0.5 to 1.1 us after its last read.

## What the decks do now

The table says what the decks do now. The figures and CPU times after it, down to "The clock
as a digital event", are those of the first change, whose clock was a behavioural source
with one breakpoint a period at 6 ns and its own bridge at 0.999 vdd with 0.7 ns of delay.

| Change | Effect |
|---|---|
| `pdd_clock` in `benches/pdd_ctrl.inc`: the clock is a digital node from an XSPICE `d_osc`, whose edges are events and set no breakpoint (see "The clock as a digital event" below) | a quiet period takes 5 time points |
| the clock's rising event comes at 6.7 ns into every period, and clk goes to the controller with no bridge | the controller's edge comes at 6.7 ns into every period |
| read and reset drawn with `pdd_train` (same 1 ns edges, no breakpoints) | the DAQ adds no breakpoints |
| `set xtrtol=7` before `run`, maximum step 4 ns (was 2 ns) | fewer points on the pulses and the flat stretches |
| runs end at the last read: tester 33.3 us (was 34.4), pair 19.5 us (20.6), top 16.5 us (17), phase 10.5 us (11.5) | no idle tail |

The old decks' controller edge was the first time point after clk crossed half the supply,
plus the bridge's 1 ns. In the baseline pair deck at tt that point was 5.7 ns into the
period in 818 of 1030 periods and 5.6 ns in 156, so the new edge at 6.7 ns is where most
periods had it. The controller uses the rising edge only, and the time points skip over the
clock's fall.

A behavioural edge is seen at the first time point after it, so a DAQ edge must come at
least one maximum step before the clock edge that is to sample it. The read and reset
edges cross half the supply 6.2 ns before their clock edge, which leaves 1.2 ns with the 4
ns step. With an 8 ns step the last read of pair and top moved by one clock, and the
measure refused the run because the record ended before that read's sample.

Bench top measures supply_current from 1 us to the end of the run, now 16.5 us instead of
17 us, so its window loses 0.5 us of quiet at the end. That is why supply_ua rises by
about 1.1 uA at every corner, the same activity being averaged over a shorter time.

## Idle time that is settling time

We also tried to close the gaps between cases, and both attempts moved figures at ff_hot
by more than 0.05 mV, so the gaps stay.

- Pair with 1 us less before each of its last three pairs (arm-to-crossing times of
  their first pulses cut from 2.6, 1.9 and 1.5 us to 1.6, 0.9 and 0.5 us): the reads of
  those pulses moved by +0.04, +0.10 and +0.23 mV at ff_hot, against at most 0.019 mV at
  the other corners. An
  armed cell at ff_hot still settles for about a microsecond after its arm.
- Tester with its captures 7.9 us apart instead of 8.5 us (next force_write 0.5 us after
  force_read falls): the 0.3 V captures moved by 0.13 mV at ff_hot, and the droop of
  capture 2 from 6.4 to 10.4 mV/ms.

## Figures before and after

Before is the baseline run of commit 07494a3, after is `signoff sim signoff/ullpeak.toml
pair top tester --corner tt,ss_cold,ff_hot,ss_hot,ff_cold -j 3` on commit 41a2356, both on
the extracted pdh with the bias tree as a schematic. The largest move is over every read
of the bench at that corner.

Bench pair (pair_error and arm_margin_ns):

| Corner | error_mv before | after | largest read move (mV) | arm_margin_ns before | after | misses |
|---|---|---|---|---|---|---|
| tt | 0.8072 | 0.8129 | 0.0125 | -57.2843 | -57.2863 | 0, 0 |
| ss_cold | 1.5686 | 1.5736 | 0.0098 | -37.2838 | -37.2847 | 0, 0 |
| ff_hot | 1.0347 | 1.0312 | 0.0156 | -77.2911 | -77.3120 | 0, 0 |
| ss_hot | 1.7466 | 1.7537 | 0.0071 | -77.2917 | -77.3125 | 0, 0 |
| ff_cold | 1.6686 | 1.6821 | 0.0135 | -57.2856 | -57.2892 | 0, 0 |

One idle arm a run comes one clock later than before: at ss_cold the arm for the pulse
that peaks at 7 us (2.6 us ahead of it), at ss_hot the arm for the one at 8.5 us (0.46 us
ahead). Those two pulses' own margins in pair.csv are 20 ns smaller and their reads move
by less than 0.01 mV. Every other margin moves by at most 0.17 ns.

Bench top (function, function_typical and supply_current):

| Corner | max_error_mv before | after | largest read move (mV) | misses | supply_ua before | after |
|---|---|---|---|---|---|---|
| tt | 0.6488 | 0.6504 | 0.0139 | 0, 0 | 370.922 | 372.137 |
| ss_cold | 1.4887 | 1.4937 | 0.0094 | 0, 0 | 349.950 | 351.020 |
| ff_hot | 1.2206 | 1.2208 | 0.0166 | 0, 0 | 387.917 | 388.969 |
| ss_hot | 1.5575 | 1.5599 | 0.0067 | 0, 0 | 357.675 | 358.895 |
| ff_cold | 1.1991 | 1.1962 | 0.0035 | 0, 0 | 378.261 | 379.751 |

Bench tester, captures 0 to 3 (cell 0 at 1.3 and 0.3 V, cell 1 at 1.3 and 0.3 V):

| Corner | errors before (mV) | after | droops before (mV/ms) | after | largest error move (mV) |
|---|---|---|---|---|---|
| tt | 0.378, 0.3348, 0.38, 0.335 | 0.384, 0.347, 0.387, 0.347 | -0.2, 2.7, -0.4, 2.7 | -0.4, 2.72, -0.4, 2.7 | 0.0122 |
| ss_cold | 1.194, 0.8865, 1.224, 0.8867 | 1.2, 0.8959, 1.23, 0.8959 | -0.6, 2.1, -0.6, 2.08 | -0.6, 2.1, -0.6, 2.1 | 0.0094 |
| ff_hot | -1.042, -0.5011, -1.029, -0.501 | -1.035, -0.4852, -1.03, -0.4852 | 5.8, 8.38, 6.4, 8.38 | 5.8, 8.38, 6.4, 8.38 | 0.0159 |
| ss_hot | 1.257, 1.1707, 1.315, 1.171 | 1.264, 1.1738, 1.322, 1.1736 | 1.6, 4.4, 1.6, 4.4 | 1.6, 4.38, 1.6, 4.4 | 0.0070 |
| ff_cold | -0.61, -1.1505, -0.598, -1.1505 | -0.605, -1.1478, -0.594, -1.1478 | 0.2, 3.44, 0.2, 3.44 | 0, 3.44, 0, 3.44 | 0.0050 |

The tester takes its samples with `meas`, which keeps seven significant digits, so a
sample near 1.3 V comes in 1 uV steps and a droop over 5 us in steps of 0.2 mV/ms (0.02
mV/ms near 0.3 V). The droops that moved (captures 0 and 2 at tt and ff_cold) moved by
one such step, that is 1 uV on each sample.

Note that the 0.3 V captures at ff_hot depend on the step size in the old deck as much as
in the new one. The old deck with a 0.5 ns maximum step (its first two captures only) gives
-0.4344 mV for capture 1, against -0.5011 mV with its own 2 ns step and -0.4852 mV from
the new deck.

Bench phase at phase 440n and tt (`signoff sim signoff/sweep.toml phase --corner tt --at
phase=440n`, against the old deck run from the same netlist): error_mv 0.7107 before and
0.7162 after, largest read move 0.0115 mV, arm_margin_ns -57.2837 and -57.2841,
vth_kick_mv 105.42 and 105.46, no misses. The whole sweep was not rerun.

## CPU time

Each figure is the user plus system time from `/usr/bin/time` of `ngspice -b run.sp`, on
copies of the run.sp files of the runs above with `set num_threads=1` in the run folder.
The old and the new deck of each row ran side by side on the same 8-core machine, which
other jobs shared at a load average of 1.5 to 3.

| Bench | Corner | Before (s) | After (s) | After / before |
|---|---|---|---|---|
| tester | tt | 137.7 | 64.6 | 0.47 |
| tester | ss_cold | 141.6 | 67.4 | 0.48 |
| pair | tt | 103.4 | 47.1 | 0.46 |
| pair | ss_cold | 112.5 | 49.9 | 0.44 |
| top | tt | 80.4 | 39.1 | 0.49 |
| top | ss_cold | 88.2 | 50.6 | 0.57 |
| top | ss_cold, again | 93.0 | 49.3 | 0.53 |
| top | ss_cold, one at a time | 83.7 | 37.0 | 0.44 |
| phase | tt, 440n, not side by side | 60.0 | 27.4 | 0.46 |

The same deck costs more when another run shares the machine, and more so the new decks:
top at ss_cold took 37.0 s alone and 49.3 to 50.6 s beside the old deck. Top at ss_cold is
therefore at half its CPU time or a little above it when measured side by side, and the
other rows are below half either way. About 5 s of each run is spent reading the netlist
and the kit's models, which no deck change touches. What is left is mostly the clock: a quiet period now costs 8 time points,
at about 4.5 Newton iterations each where the old decks took about 3.3.

## The clock as a digital event

The CI run of commit 96c7d1e, which added bench after_pile, used 152.1 CPU-minutes, over
CI's 150. Nearly half of CI's CPU time goes to the five whole-circuit decks (after_pile,
pair, pair_margin, top and tester, about 80 CPU-minutes at five corners), and in their quiet
stretches most time points still came from the clock: after its breakpoint ngspice restarts
the step at a tenth and doubles it back (0.4, 0.8, 1.6, 3.2 ns and then 4 ns steps), so a
quiet period took 8 points, and each point after a breakpoint restarts at first order and
needs more Newton iterations.

`pdd_clock` now draws the clock as a digital node from an XSPICE `d_osc` at a fixed 50 MHz
(control input held at 1 V, duty cycle 0.45, `init_phase` 77.4 degrees), which goes to the
controller's clock input with no bridge. Its rising event comes at 6.7 ns into each period,
where the old clock bridge switched, and the fall at 15.7 ns, where the old one fell. An
event takes a time point but sets no breakpoint, so a quiet period costs the points of the
4 ns maximum step and its two edges, 5 in all. The DAQ pins, the maximum step and every
case, pulse, read and corner are as before. `ctrl_smoke`, which drew its own clock with
`pulse`, now takes `pdd_clock` as well.

On a 4.8 us copy of the after_pile deck at tt (its first case), the old clock took 3219
time points and 14730 Newton iterations, the new one 2572 and 9052. Other settings were
tried on the same copy and gained less: reltol 1e-3 instead of 1e-4 cut the time by a tenth,
xtrtol 20, `bypass` or a larger first step by less than the spread between two runs of the
same deck, and KLU or a 6 ns maximum step made it slower. A 5 ns maximum step with the new
clock cut another sixth, but it leaves a DAQ edge only 0.2 ns ahead of the clock edge that
samples it, so the step stays at 4 ns.

### Figures before and after

Before is commit 96c7d1e, after the same commit with the new `pdd_clock`, both `signoff sim
signoff/ullpeak.toml after_pile pair pair_margin top tester` on the extracted pdh with the
bias tree as a schematic. The figure is the bench's own (max_error_mv, error_mv,
peak_error_mv); the largest read move is over every read of that bench at that corner,
whose CSV gives reads to 1 uV.

| Bench | tt | ss_cold | ff_hot | ss_hot | ff_cold | largest read move off tt (mV) |
|---|---|---|---|---|---|---|
| after_pile | 0.5391, 0.5404 | 1.2893, 1.2917 | 1.7328, 1.7408 | 1.4649, 1.4666 | 1.385, 1.3859 | 0.009 |
| pair | 0.8102, 0.8134 | 1.5495, 1.5525 | 1.313, 1.3094 | 1.7494, 1.7527 | 1.5548, 1.5602 | 0.006 |
| pair_margin | 0.6826, 0.771 | 1.4363, 1.4393 | 1.0232, 1.0187 | 1.6314, 1.6347 | 1.0287, 1.0291 | 0.006 |
| top | 0.6187, 0.6196 | 1.4936, 1.4948 | 1.2268, 1.2289 | 1.5361, 1.5371 | 1.2831, 1.2814 | 0.006 |
| tester | 0.387, 0.39 | 1.23, 1.234 | 1.035, 1.031 | 1.322, 1.325 | 1.2277, 1.2302 | |

By the benches' own counts no pulse was missed and no capture lost at any corner before or
after; off tt every read also kept its status in the CSV, and top's supply current moved by at most 0.05 uA. Bench tester's droops moved by at most one
0.02 mV/ms step of its `meas` output.

The one figure that moved by more is pair_margin at tt: the read of its 1.32 V pulse at 11.5
us rose by 0.088 mV, and the next pulse's arm margin fell by one clock, from 913.56 to
893.66 ns. Three of its captures closed one clock later. In the first of them pk0 crosses half the
supply 1.7 to 1.8 ns before the clock edge at 2026.7 ns (at 2024.89 ns in the old deck,
2024.98 ns in the new), and the bridge passes it 1 ns after the first time point past the
crossing. The new deck's point came at 2026.04 ns, so only the next edge saw pk high, where
the old deck's edge had seen it. The old deck with one more saved node crossed at 2024.98
ns as well, took its point at 2026.0 ns and closed that capture at the same clock as the new
deck, so where a comparator edge comes within about 2 ns of a clock edge, the clock that
samples it depends on the step, in the old decks as in the new.

The sweeps outside CI (`make arm-sweep` and `make phase-sweep`) use the same `pdd_clock`
and were not rerun.

### CPU time

User plus system time from `/usr/bin/time` of `signoff sim signoff/ullpeak.toml BENCH
--corner tt`, six benches side by side on this eight-core machine (ctrl_smoke beside the
new ones), before and after on the same machine within the hour:

| Bench | Before (s) | After (s) | After / before |
|---|---|---|---|
| after_pile | 303.4 | 148.8 | 0.49 |
| pair | 184.3 | 90.9 | 0.49 |
| pair_margin | 147.9 | 79.9 | 0.54 |
| top | 144.8 | 74.4 | 0.51 |
| tester | 196.2 | 92.2 | 0.47 |

At five corners that is about 81 CPU-minutes before and 40 after. The rest of CI is
unchanged: at tt the model bench took 283 CPU-s beside the old decks, and in a batch of
eight side by side the peak runs took 205, the flow 433 and the logic bench 46.
