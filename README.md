# ullpeak

ullpeak is a two-cell peak detector and derandomizer for SKY130 at 1.8 V. It captures the
heights of semi-Gaussian shaper pulses on a 0.2 V baseline (peaks 0.3 to 1.3 V) and hands
them to a shared ADC in order of arrival, with the address of the cell that holds each one.

Each cell is a two-phase peak detect and hold. In WRITE the OTA compares the input with the
hold capacitor and drives the gate of the PMOS rectifier M1, which charges the 2 pF hold
capacitor. In READ the same OTA is switched into a unity-gain follower of the held voltage, so
its offset and common-mode error cancel and only (Vg,peak - Vin,peak)/A0 remains. A
SystemVerilog controller arms an empty cell as soon as no other cell is writing, takes the
comparator's rising edge as the peak, keeps the full cells' addresses in a two-deep FIFO and
runs the DAQ's read and reset handshake.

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

## Results

One pdh cell is drawn (`layout/pdh.tcl`, a Magic script that places the kit's device
generators and draws its own wires; 80.5 x 241.9 um, clean in KLayout's and Magic's DRC and
matched by LVS). Every bench that holds pdh simulates its extracted netlist (capacitance
only, from `signoff extract`); the bias tree, which is not drawn, stays a schematic, and so
do the block benches of ota, comparator, outsel and bias. The model's rows come from
`model/pdh_model.sv`, fitted at each corner from block runs of the extracted cell; the logic
rows from the RTL in Icarus; the flow rows from the routed controller.

![pdh as drawn](doc/pdh_layout.png)

The table below is written by `doc/datasheet.py` (`make datasheet`) from the values of the
CI run of commit 2d136c8 (`.ci/run` on a fresh clone with an empty HOME, which ran `make
signoff` on both configurations; the commits after it change only the documents). That run
took 19.6 minutes of wall time on 8 cores and 132.3 CPU-minutes (129.2 user, 3.1 system). `.ci/run` prints both figures last and fails a run over
150 CPU-minutes, so that CI fits a two-core machine's 120 minutes (CI CPU budget note). Each column is the worst figure at that corner: peak error and walk are the
worst of ten fixed-seed mismatch samples, the other transistor rows are the run without
mismatch. The rows of the logic and the flow have
no corner and stand under tt. The last column says what was simulated: the extracted pdh
with the schematic bias tree, the model fitted to it, the RTL in Icarus, or the routed
controller. signoff's own table labels the transistor rows "met on the schematic", although
the netlist of each of those runs holds Magic's extracted pdh; only the bias tree there is a
schematic. `signoff run signoff/pdh.toml`, which holds the drawn cell alone to row
peak_error, ended SIGNOFF PASS in the same run.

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

Beside the rows, from the same run:

- **Controller power.** The stock flow's power report gives pdd_ctrl 425 uW at 50 MHz, or
  236 uA at 1.8 V, with the switching of the model record's first 100 pulses run on the
  routed netlist in Icarus (typical Liberty and the flow's SPEF; bench `flow`, 765 cells).
  At OpenSTA's default activity, where every input toggles on a tenth of the clocks, the
  same report gives 865 uW (481 uA); that is not an operating figure. The specification's
  720 uA is for the whole circuit, controller included. Row supply_current holds the analog
  transistors alone (bench top's 365 uA, extracted pdh), since pdd_ctrl runs in d_cosim
  and draws nothing in ngspice. With the controller's 236 uA the whole circuit comes to
  about 601 uA at tt (controller-power note).
- **Record (model).** The model's 10,000-pulse record was built and ran in 45 to 52 s a
  corner in Verilator, with the other benches running beside it (record build note). Reads
  are matched to pulses by arrival order and cell address, and every one of the 5558 unpiled
  pulses of each record is read within 4 mV. A cell counts as armed for a pulse if it was
  armed 100 ns before the peak or arms within those 100 ns, and a pulse met by both cells
  armed may be read from either. Piled pulses (another peak within 1.5 us) are not judged,
  and 51 to 55 of them find no armed cell and are lost (1541 to 1594 before the arm on the
  tail); an unpiled pulse that found none would be a miss.
- **Arm window (extracted pdh).** The next cell arms on the tail of the pulse just captured,
  so bench `pair` prints an arm margin, from the second cell's validated arm to the second
  of two 1.3 V pulses crossing vth, of 924, 924, 936, 916 and 936 ns at tt, ss_cold, ff_hot,
  ss_hot and ff_cold (-37 to -77 ns before). Every pk_fnd rise of benches pair, pair_margin,
  top, after_pile and after_release had its capture. After a pile-up, a cell parked above
  it stays armed while the other cell arms beside it, and benches after_pile and
  after_release read every unpiled pulse that follows a pile, within 0.29, 1.08, 1.17, 1.27
  and 1.64 mV and within 0.44, 1.20, 0.71, 1.43 and 1.45 mV, the second with the held cell
  released as late as 0.4 us before that pulse's peak (after-pile note). Bench
  release_phase, one run from power-on for each case, reads the 0.3 V pulse that follows a
  pile with the grid 0.65 to 0.75 us ahead within 0.94, 0.94, 0.71, 1.56 and 1.71 mV, walks
  meeting its rise included, and loses it at ff_cold with the grid 0.68 or 0.69 us ahead.
  With the held cell released 0.31 to 0.39 us before that pulse's peak (the pile's pulses
  0.50, 0.55 or 0.60 us apart, the grid 0.95 to 1.00 us ahead) it reads it within 0.55,
  0.78, 1.66, 1.08 and 1.63 mV. The cases that the release sweep still loses, 0.9 and
  1.3 V pulses released as late and walks that meet a pulse's rise with the pile's pulses
  0.50 or 0.55 us apart, are rows of their own, open below. Two
  pulses are read within 4 mV from 1.2 us apart and with the baseline from 0.17 to 0.23 V (`make arm-sweep`, arm-window note).
- **Outside the rows (extracted pdh).** With a 0.8 V input the WRITE loop keeps 33.2, 33.7,
  26.9, 35.4 and 29.7 deg at 0.25 uA of M1 current and 9.7, 10.4, 3.7, 11.2 and 7.6 deg at
  0.03 uA, where the peak is captured (tt, ss_cold, ff_hot, ss_hot, ff_cold; no row judges
  these). At 0.03 uA with a 0.3 V input at ff_hot, and at 3 nA with a 0.8 V input at every
  corner, the margin is negative (-12.3 deg, and -3.0 to -12.6 deg, from the writeloop
  decks of the CI run of e2ae7b2 changed and run once outside CI; write-loop
  capture-region note). The
  READ follower with its output switch open keeps 95.1, 48.5, 90.1, 104.1 and 91.6 deg. The walk's worst mismatch
  sample is 20.6, 26.8, 13.0, 29.4 and 14.9 ns against 30 ns.
- **Planted faults.** Six are in, each a patch that the faults check applies to a copy:
  five OTA bias units of cell 0 wired to cell 1 (caught by row follower_phase_margin, 49.3
  deg at ff_hot), the MIM top-plate vias left out of the drawing (caught by LVS), the hold
  dummies' gates on wgb (caught by row record_rms_error, 4.73 mV at tt), the FIFO popping
  the newest address (caught by row logic_bench, 250 failures), the late flag of the pump
  window never set, so that a tail arm's pump counts as a peak (caught by row logic_bench,
  344 failures), and one hold capacitor unit
  left out, which no row catches since the hold dummies and which stays listed as a miss.
  Each runs on the cheapest row that catches it; the last on the row that it moves most for
  the least CPU, write_loop_phase_margin (53.7 deg at ff_hot, 63.4 without it).

The main curves, made by `doc/datasheet.py` from the same run, are in the datasheet
(`doc/datasheet.md`).

## Set-up

The whole sign-off is one command. It builds what the sign-off needs (the controller's
d_cosim library and the drawn pdh cell) and runs `signoff run` on both configurations,
`signoff/pdh.toml` for the drawn cell alone and `signoff/ullpeak.toml` for the whole
circuit:

```
make signoff
```

The project's tests, which CI (`.ci/run`) runs after it has checked and installed its tools,
are the controller's directed testbench, the unit tests and then `make signoff`:

```
make test
```

One bench at one corner while designing: `signoff sim signoff/ullpeak.toml peak --corner ss_cold`.
The sweep of the DAQ's read grid across an arm, which CI does not run, is
`make phase-sweep` (bench phase of `signoff/sweep.toml`, 16 phases at five corners). The
sweep of two pulses' spacing and baseline, also outside CI, is `make arm-sweep` (bench arm
of `signoff/sweep.toml` at five corners and the model at tt; it writes `doc/arm_sweep.md`
and its plot). `make release-sweep` moves the read grid over a whole period after a pile-up, in
50 ns steps and in 10 ns steps from 0.60 to 0.80 us and from 0.96 to 0.99 us, with the
pile's pulses 0.50, 0.55 and 0.60 us apart and 0.3, 0.9 and 1.3 V third pulses at five
corners (bench release_phase, 1800 runs; CI runs 45 such cases at each corner).

## What stays open

`signoff/pending` holds what is not met, and CI prints it:

| item | reason |
|---|---|
| stretch:tail_arm | row peak_error_250ns, the stretch row, which gates nothing: at ss_hot a 0.3 V pulse captured by a cell that armed on the tail of a 0.8 V pulse 1.5 or 2.0 us before reads 4.16 and 4.24 mV high, against 3.46 mV armed from rest (the after_pile deck of the CI run of e2ae7b2 at 250 ns peaking, run once outside CI, extracted pdh, no mismatch; at most 2.53 mV at the other corners). No bench judges it (stretch-tail-arm note). |
| row walk_race_top_misses | an unpiled pulse lost in CI at ff_cold alone: a 0.3 V pulse 1.5 us after a pile-up, with the read grid 0.68 or 0.69 us ahead of the first peak, 1 miss in each run. The cell parked on the pile's tail makes its second timed walk as the pulse rises and hands off 18 mV below its top, and that handoff pumps C_H past the top. Three recorded attempts left it open (after-pile note). |
| rows release_steep_misses and release_steep_spaced_misses | unpiled 0.9 and 1.3 V pulses lost when the DAQ releases the held cell about 0.3 us before their peak, with the pile's pulses 0.50 us apart and the grid 0.95 to 1.00 us ahead (8, 10, 9, 8 and 9 of the row's 12 cases at tt, ss_cold, ff_hot, ss_hot and ff_cold) or 0.55 us apart (1.3 V at ss_cold and ss_hot, 0.9 V at ff_hot). The input already stands well above vth at the release, so the arm counts as a tail arm and the peak, 90 to 150 ns after the handoff, is taken for its pump. Three designs were tried on them (after-pile note). |
| rows walk_race_pile_misses, walk_race_pile_spaced_misses and walk_race_pile_steep_misses | an unpiled pulse lost when a timed walk meets its rise, as in row walk_race_top_misses, with the pile's pulses 0.50 or 0.55 us apart: a 0.3 V pulse at ff_hot and ff_cold (grid 0.76 to 0.79 us ahead, or 0.72 and 0.73 us), a 0.9 V pulse at ss_cold (pile 0.55 us, grid 0.76 and 0.77 us). No repair tried (after-pile note). |
| planted fault hold_capacitor_unit_left_out | one of the two hold capacitor units left out of the schematic and the drawing; since the hold dummies no row catches it. It runs on row write_loop_phase_margin, where it moves a figure most for the least CPU: 58.7, 56.6, 53.7, 60.8 and 54.6 deg at tt, ss_cold, ff_hot, ss_hot and ff_cold against at least 45 deg (63.4 deg at ff_hot without it). It stays in as a listed miss; the caught fault that moves a figure of the model is hold_dummies_on_wgb. |

Every binding row of the specification's limits is met at all five corners in the run
above. The stretch row is met on bench peak, whose captures arm from a settled reset; at
ss_hot it fails for a 0.3 V pulse captured by a cell that armed on the tail of a 0.8 V
pulse (the open item above). Six rows of bench release_phase, added beyond the
specification's limits, are unmet and open: unpiled pulses after a pile-up lost in the cases
above. Every row, cell and fault of the specification is built. Not run in CI: the phase
sweep (`make phase-sweep`, run once at five corners on commit e705a54, vth-kick note) and
the arm sweep (`make arm-sweep`, run once on commit 4c3f706, arm-window note), and the
release sweep (bench release_phase on the grid of `make release-sweep`, run once at five
corners with `signoff sim` and the controller of commit 2d136c8, extracted pdh: 1730 of
1800 runs read, the 70 losses those of the six rows above; after-pile note). The arm pump's
aim of 10 mV is missed at ss_hot (row arm_pump, at most 30 mV, is met; arm-pump note).

## Sign-off

The project needs `signoff`, the sign-off command installed on these machines (`signoff
help`). It runs the benches at the corners of `signoff/ullpeak.limits.toml` and holds each
figure to its row. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`. In the CI run above,
`signoff/pdh.toml` ended SIGNOFF PASS and `signoff/ullpeak.toml` SIGNOFF OPEN, its open
items the listed fault and the rows walk_race_top_misses, walk_race_pile_misses,
walk_race_pile_spaced_misses, walk_race_pile_steep_misses, release_steep_misses and
release_steep_spaced_misses (46 of 52 spec items passed); the other row of
`signoff/pending` is the project's own, which signoff does not judge.

| corner | process | vdd | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -20 C | high |
| ff_hot | ff | 1.98 V | 85 C | low |
| ss_hot | ss | 1.62 V | 85 C | high |
| ff_cold | ff | 1.98 V | -20 C | low |

## Layout of the project

| path | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block: `ota`, `rectifier`, `comparator`, `outsel`, `bias`, and the levels above, `pdh` and `ullpeak` |
| `rtl/` | `pdd_ctrl.sv` and its d_cosim wrapper |
| `model/` | `pdh_model.sv`, the real-number model of one cell, `shaper.sv`, the record's pulse source, `pdd_model_pair.sv` (two model cells with pdd_ctrl) and `daq_grid.sv` (the 1 MHz DAQ), `record_tb.sv`, the 10,000-pulse record, `record_vcd.sv`, which dumps the controller's pins when the record runs on the routed netlist, `pair_tb.sv`, one pulse pair for `make arm-sweep`, and `builtin_fit.py`, which writes the model's built-in typical fit from a fit file |
| `benches/` | ngspice decks, one a row, plus block characterisation decks, `pdd_ctrl.inc`, and the command benches: `loopgain.py` (both loops broken at the OTA input gates), `model.py` (block runs, fit, agreement and record), `logic.py` (the controller's testbenches and reset test in Icarus), `arm_sweep.py` (the spacing and baseline sweep of `make arm-sweep`); `tester.sp` uses the test pins through the real pdd_ctrl |
| `measure/` | peak error, walk, misses, settling time and the record's score, read from the benches' output files |
| `flow/` | pdd_ctrl's stock OpenROAD-flow-scripts run on sky130hd, with the power report at the switching of the model record run on the routed netlist (`make flow`, bench `flow`) |
| `tests/` | pytest tests of `measure`, of the loop break, the model fit and the bench runners, the controller's Icarus testbenches in `tests/rtl/`, their inputs in `tests/cases/`, and the planted faults' patches in `tests/faults/` |
| `layout/` | `pdh.tcl`, the drawing of one pdh cell (`make layout` builds it into `build/layout/`), and `png.py`, which makes `doc/pdh_layout.png` (`make layout-png`) |
| `signoff/` | the locked limits, the configurations (`ullpeak.toml` for the whole circuit, `pdh.toml` for the drawn cell alone) and the pending list |
| `doc/` | the datasheet and `datasheet.py`, which draws its curves into `plots/` and writes the table of rows in the datasheet and this README (`make datasheet`), the design review table, the layout picture and `notes/`, one note a design failure |

## Blocks

| block | what it holds |
|---|---|
| ota | LVT complementary input pairs at 40 uA each into a folded cascode, NMOS common-source second stage (6/0.25) at 80 uA; 128 fF Miller capacitor with a nulling resistor that follows M1's current (about 11 kOhm above 1 uA, 52 kOhm in the capture region) always in, 2.1 pF with about 1.6 kOhm switched in for READ (wi low) |
| rectifier | M1 (pfet_01v8, 12/0.25 um) with a 10 kOhm source resistor; C_H as two 22.4 um cap_mim_m3_1 units behind a 2.33 kOhm resistor (the WRITE loop's zero) and 0.65 pF straight on the hold node; LVT input, feedback and gate switches; two hold dummies on wg (pfet 5/0.15, nfet 3/0.15) that take about 2.2 mV off the step at the end of WRITE; plain long reset switch to vth (1.68/1); local inverters |
| comparator | five-transistor LVT stage and inverter comparing the OTA output with a ten-unit replica of M1 at 0.3 uA (15 nA equivalent in M1); 3 uA tail |
| outsel | LVT transmission gate to pdd_out with its own drivers |
| bias | repeated nfet_01v8 mirror units from the 10 uA bench current: 10 uA to each OTA, 3 uA to each comparator tail, 0.31 uA to each replica |
| pdd_ctrl | two-flop synchronisers, per-cell state machines, two-deep FIFO, read and reset handshake, test pins |

The controller arms the next empty cell 4 clocks after it empties, once its comparator
follows the input again, if no other cell is writing, whatever the input, so a cell is
armed on the tail of the pulse just captured. Arming closes
the gate switch while rs still holds C_H at vth (TRACK), so the WRITE loop takes C_H over at
the input or at vth, whichever is higher, and opens rs two clocks later (arm-pump note). A
peak needs three low samples of pk taken after rs opened. After a tail arm or a walk whose
pk fell early in its track, a low
run that starts within the 8-sample pump window counts only once it outlasts the window by
those three samples, so C_H catching up with a tail is never taken for a peak; such a cell
is parked above the falling tail. Once such a pump has ended, a new low run within the
window can only be the input rising again and counts after three samples. An arm from rest,
whose pk was high on two samples in empty, in the track or at the handoff, at most 3
samples before the arm (the input below vth or just rising through it), has no such
window, so a small pulse that starts rising as the cell arms is still taken. After a walk
or refresh whose pk was still high on two samples 40 ns or more into its track, the OTA
still on its high rail, a low run counts after six samples, since that handoff's pump lasts
at most three, so a walk that hands off on a small pulse's rise still takes it. A parked cell
walks C_H down by tracking again, once its pump window has closed and then 16 clocks after
the next handoff (arm-window note). After that it stands aside: it stays armed, since a
pulse may still rise through its C_H, and the other cell arms beside it as soon as that
one is empty. The parked cell stands down, returning to empty, once the new arm is past its
window and quiet. If both cells see a peak on one clock the parked one yields, and the cell
that does not close drops its event and walks again (after-pile note). Every armed, quiet
cell also tracks every 4096 clocks, which
refreshes C_H against leakage. A released cell keeps its input switch open for 4 clocks
while its OTA follows C_H down, and while the other cell has an event in progress, since
closing it connects the OTA input, still at the held level, to the shared input. When no
other cell is writing, it closes the switch with the reset instead, so its comparator
follows the input while C_H falls to vth, and if pk is high on the last two samples of the
release it arms on its first empty clock (a quick arm, 7 clocks from the release to the
handoff instead of 10). A pulse that starts rising as the DAQ releases the cell is then met
before its top. Those samples may also come from a tail a little above vth, so after a
quick arm a low run counts after six samples, as after a walk whose OTA stayed high. The reset of a full cell kicks vth, so a
read-out cell waits for its reset while the other cell is empty or tracking, and no cell
lowers rs within 5 clocks after any rs rose or any track ended (vth-kick note).

## Ports of ullpeak

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V, 1.62 to 1.98 V |
| vin | in | shaper output through the channel multiplexer |
| vth | in | reset level of C_H, 0.25 V, from a source of at most 1 kOhm |
| ibias | in | 10 uA from a bench source on its own supply |
| pdd_out | out | held peak of the cell being read, into 3 pF |
| pk0, pk1 | out | comparator outputs, high when M1 is cut off |
| wi, wg, rs, os of each cell | in | input switch, gate switch, C_H reset, output select |

The controller adds clk (50 MHz), rst_n, read, reset, tsel, force_write and force_read, and
drives pk_fnd, addr and valid. Release rst_n only once ibias is present, and assert it again
after any interruption of ibias.
