# The model's Poisson record runs in Verilator

The 10,000-pulse record (`model/record_tb.sv`) takes 27 minutes on one core in Icarus
(1650 s, 9.5 MB), which is too long for a bench that CI runs at three corners. Verilator 5 (`--binary --timing`)
builds the same sources, the two model cells, the shaper source and `rtl/pdd_ctrl.sv`, in
about 20 s on two jobs and runs the whole record in 26 s on one thread. `benches/model.py`
now runs it after the fit, with the fit file of its corner, and prints the record figures
beside agreement_mv. The per-pulse table stays in the run folder as `record_errors.csv`.
The logic bench and the reset test stay in Icarus, and `make record-icarus` runs the record
there from the same sources.

Verilator's `$random` gives a sequence of its own, so the same seed drew a different record.
The testbench therefore draws from the full-range generator of IEEE 1364 Annex N, written out
in SystemVerilog, which gives exactly the pulse list that Icarus's `$random` gave before.
The lint waivers (LATCH, INITIALDLY, ZERODLY) are listed in `benches/verilator.py`, because
each one is a testbench habit that the model needs.

Both simulators write the same log, line for line, on 100 pulses with a 1 ms quiet spell
and on the full record at the built-in typical fit. That record gives 6 misses, 3.187 mV
largest error, 2.5721 mV rms and 1568 lost pulses.

| corner | agreement | misses | largest error | rms error | lost | record | bench |
|---|---|---|---|---|---|---|---|
| tt | 0.1792 mV | 6 | 3.187 mV | 2.5721 mV | 1568 | 38 s | 1 min 43 s |
| ss_cold | 0.230 mV | 1 | 3.229 mV | 2.6728 mV | 1541 | 42 s | 1 min 48 s |
| ff_hot | 0.2475 mV | 8 | 2.742 mV | 2.2109 mV | 1596 | 44 s | 1 min 53 s |

The figures come from `signoff sim signoff/ullpeak.toml model --corner C`. The record time
includes the build. Rows record_misses and record_rms_error are unmet at every corner.
Every miss at tt and ff_hot is a read that matches no pulse.

## After the late-arm rule and the hold dummies

The misses were reads that matched no pulse, from a cell armed on a dip between piled pulses
(false-capture note, design review DR19), and the rms error was every held peak reading
+1.7 to +3.3 mV high (DR20). With the late-arm rule in pdd_ctrl and the hold dummies in the
rectifier, the CI run of commit a0c6873 gives:

| corner | agreement | misses | largest error | rms error | lost | record | bench |
|---|---|---|---|---|---|---|---|
| tt | 0.2782 mV | 0 | 0.760 mV | 0.581 mV | 1562 | 166 s | 219 s |
| ss_cold | 0.2712 mV | 0 | 1.519 mV | 1.278 mV (no row) | 1540 | 160 s | 229 s |
| ff_hot | 0.3298 mV | 0 | 1.763 mV | 1.001 mV (no row) | 1584 | 154 s | 223 s |

Every model row is met. The record and bench times are longer than in the first table
because CI runs the other benches beside the model on the same cores.
