# Peak deck run time

Bench peak runs 55 times a CI run (ten mismatch samples and one 250 ns run at each of five
corners), and each run took about 20 CPU-seconds on this machine. Almost all of it was the
transient: the deck used tmax = 2 ns over 26 us, so ngspice took 14,200 steps, nearly all of
them at tmax, through the 2 us holds and 1.6 us resets as well as through the captures.

## What the figures need

We ran the old deck at other step limits (tt sample 1, ss_cold sample 1 and tt at 250 ns,
with ss_hot at 250 ns as well at 20 ns) and compared it with its own runs, pulse by pulse:

| tmax | largest move of a pulse's error | largest move of a delay |
|---|---|---|
| 1 ns | 11 uV | 0.23 ns |
| 5 ns | 59 uV | 0.9 ns |
| 10 ns | 81 uV | 1.6 ns |
| 20 ns | 92 uV | 3.0 ns |

So the old deck was converged to about 10 uV, and a longer step costs accuracy. Saving the
hold node showed where. With 20 ns steps the held voltage differs from the 2 ns run by a fixed
amount from 50 ns after the peak on, and the read 2.44 us later shows the same amount within
5 uV. The hold, the turn to READ and the read add next to nothing. Near the peak the
circuit follows a source that ngspice only sees at its time points, and the 0.3 V pulse also
needs short steps further down its rise. Fine steps from 100 ns before each peak were enough
for the four larger pulses but moved the 0.3 V pulse by 20 to 37 uV and 0.4 to 0.8 ns.

ngspice takes one tmax for a whole run, so the deck now runs at tmax = 50 ns and a 0 V pulse
source for each case puts a breakpoint every 6 ns from half a peaking time before the peak to
the end of WRITE (wg falling). Each breakpoint restarts the step at a tenth of the spacing,
which keeps the steps there under about 2.5 ns. The same deck serves tpeak = 250 ns, since
the window scales with the peaking time.

## Reset length

The cases were first packed with 300 ns of reset between the end of a read and the next arm.
At ff_hot that read every pulse after the first about 0.2 to 0.28 mV high, at every sample.
With an 800 ns reset, sample 1 still read 33 to 70 uV high. The OTA's parked READ
compensation branch (xota_zr, xota_ro) is far below vdd after the read and drifts back
toward vdd while the cell is reset. At ff_hot it sat at 0.80 V after 400 ns of reset and at 1.85 V after 1.6 us,
against 1.98 V at the operating point, and the next capture depends on where it is.

The deck keeps a 1.5 us reset between cases (tpeak + 4.5 us from pulse to pulse), as the old
deck had at 500 ns, so the figures do not move. What a cell sees under the controller, which
re-arms it far sooner after a read, is not covered by this bench.

The idle time that is gone is the 600 ns before the first arm, since the operating point
already is the settled reset, and the 2 us after the last read's sample. The run now ends
10 ns after that sample.

## CPU time

Each run folder of this deck and of the old one (commit 07494a3) was copied and run alone
with `ngspice -b run.sp` under `/usr/bin/time`, three times in turn, with signoff's start-up
file (one thread). The machine has 8 cores and other simulations ran beside it (load average
1 to 4), so the times vary by up to 30 %. The table gives the median of user plus system time
and ngspice's own count of transient iterations, which does not vary.

| run | CPU before | CPU after | iterations before | iterations after |
|---|---|---|---|---|
| tt, sample 1 | 18.7 s | 8.1 s | 34,558 | 13,188 |
| ss_cold, sample 1 | 21.7 s | 9.0 s | 38,361 | 13,178 |
| tt, tpeak = 250 ns | 23.6 s | 8.0 s | 34,338 | 12,278 |

The 55 peak runs, the five settle runs and the droop run of this deck took 468 CPU-seconds in
all under `signoff sim signoff/ullpeak.toml peak settle droop -j 2`, measurement included.

## Figures before and after

Both sets come from signoff sim on the extracted pdh with the schematic bias tree: before
from the runs of commit 07494a3, after from this deck. Every pulse of every run was compared.
The largest moves over the 55 runs are 23 uV on a pulse's error (ff_hot sample 3), 0.21 ns
on a delay (ff_cold sample 9), 22 uV on a run's peak error (ff_hot sample 9) and 0.22 ns on
a run's walk (ff_hot sample 10). Each column of peak error and walk below is the worst of the
ten samples at that corner.

| corner | peak error before | after | walk before | after | 250 ns error before | after | 250 ns walk before | after | largest pulse error move | largest delay move |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.7772 mV | 0.7699 mV | 25.71 ns | 25.70 ns | 1.9237 mV | 1.9215 mV | 6.24 ns | 6.27 ns | 14.5 uV | 0.16 ns |
| ss_cold | 1.6006 mV | 1.6032 mV | 29.66 ns | 29.67 ns | 2.7891 mV | 2.7727 mV | 7.04 ns | 7.08 ns | 16.4 uV | 0.10 ns |
| ff_hot | 1.7329 mV | 1.7272 mV | 14.85 ns | 14.96 ns | 1.1734 mV | 1.1679 mV | 9.12 ns | 9.18 ns | 23.2 uV | 0.19 ns |
| ss_hot | 1.7534 mV | 1.7508 mV | 29.43 ns | 29.38 ns | 3.5429 mV | 3.5381 mV | 6.46 ns | 6.54 ns | 8.9 uV | 0.13 ns |
| ff_cold | 1.9412 mV | 1.9379 mV | 13.47 ns | 13.35 ns | 2.0783 mV | 2.0662 mV | 17.32 ns | 17.30 ns | 18.0 uV | 0.21 ns |

## Settle and droop decks

Bench settle ran 8.9 us at tmax = 2 ns. It now runs at tmax = 20 ns with a breakpoint every
6 ns over the first 300 ns after each reset closes and after each os edge. Both grids are
needed. With the os grid alone, the held 0.9 V of the third window at ss_cold, which the
weak reset switch leaves at 0.852 V, moved by 96 uV at tmax = 20 ns and 188 uV at 50 ns. With
both grids at tmax = 50 ns it still moved 46 uV at ss_hot. The phases are as they were.

Bench droop holds two cells for 20 us and took steps of 20 ns. At tmax = 100 ns the held
voltages at 5 and 25 us are the same to the 0.1 uV that meas prints, and so is the rate.

Both were run before and after with signoff sim at their corners, on the extracted pdh, and
timed as above (median of three runs, same machine load).

| settle corner | time before | time after | largest held value move |
|---|---|---|---|
| tt | 131.62 ns | 131.65 ns | 13 uV |
| ss_cold | 156.86 ns | 156.84 ns | 15 uV |
| ff_hot | 116.03 ns | 116.00 ns | 14 uV |
| ss_hot | 143.89 ns | 143.90 ns | 8 uV |
| ff_cold | 121.72 ns | 121.72 ns | 8 uV |

The largest move of a window's settling time is 0.18 ns (ff_cold, second window).

| run | CPU before | CPU after | iterations before | iterations after |
|---|---|---|---|---|
| settle, tt | 7.8 s | 4.5 s | 11,835 | 5,933 |
| settle, ss_cold | 8.0 s | 5.0 s | 13,143 | 6,519 |
| droop, ff_hot | 5.2 s | 3.0 s | 3,863 | 1,944 |

Droop at ff_hot is 8.235 mV/ms before and after (0.3 V cell; the 1.3 V cell is 3.9 mV/ms).
About 1.5 s of each of these runs is reading the netlist and the models, which a shorter
transient does not change.
