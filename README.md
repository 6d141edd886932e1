# ullpeak

ullpeak is a two-cell peak detector and derandomizer for SKY130 at 1.8 V. It captures the
heights of semi-Gaussian shaper pulses on a 0.2 V baseline (peaks 0.3 to 1.3 V) and hands
them to a shared ADC in order of arrival, with the address of the cell that holds each one.

Each cell is a two-phase peak detect and hold. In WRITE the OTA compares the input with the
hold capacitor and drives the gate of the PMOS rectifier M1, which charges the 2 pF hold
capacitor. In READ the same OTA is switched into a unity-gain follower of the held voltage, so
its offset and common-mode error cancel and only (Vg,peak - Vin,peak)/A0 remains. A
SystemVerilog controller arms one empty cell at a time, takes the comparator's rising edge as
the peak, keeps the full cells' addresses in a two-deep FIFO and runs the DAQ's read and
reset handshake.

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
generators and draws its own wires; 80.5 x 240.9 um, clean in KLayout's and Magic's DRC and
matched by LVS). Every bench that holds pdh simulates its extracted netlist (capacitance
only, from `signoff extract`); the bias tree, which is not drawn, stays a schematic, and so
do the block benches of ota, comparator, outsel and bias.

![pdh as drawn](doc/pdh_layout.png)

The figures below are from the extracted pdh with the schematic bias tree, made by
`signoff sim signoff/ullpeak.toml BENCH --corner C` for each bench and corner on the
commit that added this table. Peak error is the worst of ten fixed-seed mismatch samples at
each corner; walk is the run without mismatch, as the row judges it. CI's `signoff run` of
`signoff/pdh.toml` and `signoff/ullpeak.toml` reruns all of them on every landing, and its
log holds the current figures.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| peak error, 0.3 to 1.3 V, 500 ns peaking, with mismatch | at most 4 mV | 3.30 mV | 3.44 mV | 2.63 mV | met |
| pair error, pulses 1.5 us apart (whole circuit) | at most 4 mV | 3.30 mV | 3.41 mV | 2.64 mV | met |
| walk, true peak to pk | at most 30 ns | 6.6 ns | 10.9 ns | 5.2 ns | met |
| READ settling to 1 mV into 3 pF | at most 250 ns | 132 ns | 157 ns | 116 ns | met |
| READ follower phase margin | at least 55 deg | 75.2 deg | 100.1 deg | 62.4 deg | met |
| WRITE loop phase margin, 25 and 2.5 uA | at least 45 deg | 67.2 deg | 68.9 deg | 63.4 deg | met |
| droop at ff_hot | at most 100 mV/ms | | | 5.1 mV/ms | met |
| supply current at tt | at most 720 uA | 371 uA | | | met |
| misses of the whole circuit | 0 | 0 | 0 | 0 | met |
| peak error at 250 ns peaking (stretch) | at most 4 mV | 4.35 mV | 4.54 mV | 3.80 mV | missed at tt and ss_cold, gates nothing |

Beside the rows, from the same runs: the WRITE loop keeps 33.8, 34.3 and 27.6 deg at
0.25 uA of M1 current and 10.7, 11.3 and 4.8 deg at 0.03 uA, where the peak is captured
(no row judges these); the READ follower with its output switch open keeps 95.1, 48.5 and
90.1 deg; over the ten mismatch samples the walk reaches 18.5, 25.3 and 13.6 ns.
`signoff/pdh.toml` runs the same peak bench on the drawn cell alone (at tt, worst of ten samples 3.30 mV, `signoff sim signoff/pdh.toml peak --corner tt`).

The supply current is the transistors' I(vdd) averaged over the whole-circuit bench. On the
schematic it is 339 uA at tt; the extracted cells draw about 26 uA more in a quiet stretch,
a static difference whose cause was not found. The controller draws nothing in ngspice (it
runs through d_cosim), so its share will be listed from the flow's power report once that
flow exists.

The real-number model and its record, the logic bench and reset test, the controller's flow
and two of the four planted faults (the one that moves a model figure and the logic one) are
not built yet. They are listed in `signoff/pending`, which CI prints. Two planted faults are
in: five OTA bias units of cell 0 wired to cell 1 (caught by row settle) and the MIM
top-plate vias left out of the drawing (caught by LVS).

## Sign-off

The project needs `signoff`, the sign-off command installed on these machines (`signoff
help`). It runs the benches at the corners of `signoff/ullpeak.limits.toml` and holds each
figure to its row. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`.

| corner | process | vdd | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -20 C | high |
| ff_hot | ff | 1.98 V | 85 C | low |

## Running it

On a fresh machine, the whole circuit at typical (builds the controller for d_cosim and
draws the pdh cell first; signoff extracts the drawn cell itself):

```
make cosim layout && signoff sim signoff/ullpeak.toml top --corner tt
```

The tests, as CI runs them (RTL testbench, measurement tests and the whole sign-off):

```
bash .ci/run
```

One bench at one corner while designing: `signoff sim signoff/ullpeak.toml peak --corner ss_cold`.

## Layout of the project

| path | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block: `ota`, `rectifier`, `comparator`, `outsel`, `bias`, and the levels above, `pdh` and `ullpeak` |
| `rtl/` | `pdd_ctrl.sv` and its d_cosim wrapper |
| `benches/` | ngspice decks, one a row, plus block characterisation decks, `pdd_ctrl.inc`, and `loopgain.py`, the command bench that breaks both loops at the OTA input gates inside one pdh netlist |
| `measure/` | peak error, walk, misses and settling time, read from the benches' waveform files |
| `tests/` | pytest tests of `measure` and of the loop break, the controller's Icarus testbench, their inputs in `tests/cases/`, and the planted faults' patches in `tests/faults/` |
| `layout/` | `pdh.tcl`, the drawing of one pdh cell (`make layout` builds it into `build/layout/`), and `png.py`, which makes `doc/pdh_layout.png` (`make layout-png`) |
| `signoff/` | the locked limits, the configurations (`ullpeak.toml` for the whole circuit, `pdh.toml` for the drawn cell alone) and the pending list |
| `doc/` | the design review table, the layout picture and `notes/`, one note a design failure |

## Blocks

| block | what it holds |
|---|---|
| ota | LVT complementary input pairs at 40 uA each into a folded cascode, NMOS common-source second stage (6/0.25) at 80 uA; 128 fF Miller capacitor with a nulling resistor that follows M1's current (about 11 kOhm above 1 uA, 52 kOhm in the capture region) always in, 2.1 pF with about 1.6 kOhm switched in for READ (wi low) |
| rectifier | M1 (pfet_01v8, 12/0.25 um) with a 10 kOhm source resistor; C_H as two 22.4 um cap_mim_m3_1 units behind a 2.33 kOhm resistor (the WRITE loop's zero) and 0.65 pF straight on the hold node; LVT input, feedback and gate switches, plain long reset switch to vth, local inverters |
| comparator | five-transistor LVT stage and inverter comparing the OTA output with a ten-unit replica of M1 at 0.3 uA (15 nA equivalent in M1); 3 uA tail |
| outsel | LVT transmission gate to pdd_out with its own drivers |
| bias | repeated nfet_01v8 mirror units from the 10 uA bench current: 10 uA to each OTA, 3 uA to each comparator tail, 0.31 uA to each replica |
| pdd_ctrl | two-flop synchronisers, per-cell state machines, two-deep FIFO, read and reset handshake, test pins |

The comparator senses the OTA output ahead of the gate switch, so an empty cell's pk tells
whether the input sits below vth. The controller arms a cell only after pk has been high on
two synchronised samples while the cell is empty, which keeps a cell off the falling tail of
a large pulse without timed retries. A peak needs three low samples of pk taken after the
gate switch closed. A cell armed just as the input rose above vth, whose C_H the closing
switch has pumped, returns to empty if it then stays quiet for 16 clocks (note on the false
capture between piled pulses). While a cell is armed and quiet, its rs is pulsed for
one clock every 4096 clocks to undo leakage. A released cell keeps its input switch open
while the other cell has an event in progress.

## Ports of ullpeak

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V, 1.62 to 1.98 V |
| vin | in | shaper output through the channel multiplexer |
| vth | in | reset level of C_H, 0.25 V |
| ibias | in | 10 uA from a bench source on its own supply |
| pdd_out | out | held peak of the cell being read, into 3 pF |
| pk0, pk1 | out | comparator outputs, high when M1 is cut off |
| wi, wg, rs, os of each cell | in | input switch, gate switch, C_H reset, output select |

The controller adds clk (50 MHz), rst_n, read, reset, tsel, force_write and force_read, and
drives pk_fnd, addr and valid.
