# Controller power far above its 30 uA estimate

The architecture gave pdd_ctrl at most 30 uA, estimated from the flow's power report. The
stock flow on sky130hd (`bash flow/run.sh`, 50 MHz, the flow's own SPEF read with the
typical Liberty, tt 25 C 1.8 V, OpenSTA's default activity) reported 486 uW, or 270 uA at
1.8 V, for the RTL of that time (83 registers). The RTL with the late-arm rule (89
registers: 85 dfrtp and 4 dfstp) reports 455 uW, or 253 uA, in `signoff sim
signoff/ullpeak.toml flow` on commit 018c884 (428 cells after the flow's buffering, die
124.5 um square); the figures of the breakdown below are from the earlier run.

Cause: 83 registers clocked at 50 MHz all the time. With every input held still, so that
only the clock moves, the block still draws 302 uW (168 uA): 168 uW in the registers'
clock pins and 134 uW in the clock tree and its wires. The default input activity adds
184 uW, spread over the state registers, their logic and the output buffers that drive the
ports' 50 fF (28 uW). The two 12-bit refresh counters take 49 uW of the clock-pin share.
Left to itself the tree builder put nine clkbuf_16 on the 83 registers of a 120 um block,
and the report was 550 uW (306 uA).

Fix so far: the flow builds the tree from clkbuf_2 and clkbuf_4 only (CTS_BUF_LIST in
flow/config.mk), which took the tree from 198 to 134 uW at the same slack (setup 9.9 ns,
hold 0.11 ns). The rest is set by the RTL and its clock, not by the flow: fewer registers
on the 50 MHz clock, a gated clock for the counters of a cell that is not armed, or a
slower clock for the refresh count. None of these is made yet.

At that time the sum held: the transistors' 371 uA at tt with the controller's 253 uA was
624 uA against 720 uA, where the architecture expected about 510 uA.
The specification's 720 uA is for the whole circuit, controller included. Row
supply_current holds the analog transistors alone, and the controller's share is listed
beside it in the README and the datasheet.

## Arming on the tail

The arm on the tail (arm-window note) added a track phase, the pump window and the walks.
Its first cut, with a counter for each phase, reported 792 uW (440 uA) and 874 cells,
which with the transistors' 366 uA would have put the block above 720 uA. The cell's
settle, release, track, early, window and walk timing now share one 4-bit count, and
`signoff sim signoff/ullpeak.toml flow` on commit 4c3f706 reports 622 uW (346 uA) for
606 cells, 103 of them registers, with setup slack 8.58 ns and hold slack 0.29 ns at the
slow corner. With bench top's 366 uA at tt the block draws about 712 uA against 720 uA, so
the margin that the clock gating of the controller is to win back is now small.

Writing the two timed walks' waits as one comparison against a shifted constant, a tidier
form of the same logic, made the flow's block 672 uW (633 cells) in the CI run of commit
62d63d6 and 641 uW with the constant cut to 4 bits, against 622 uW. The two waits are
compared on their own again.

## Stand-down and arm from rest

The stand-down of a parked cell and the arm from rest (after-pile note) add one register a
cell, the count of low samples in EMPTY and the tests on them. `bash flow/run.sh` on the
design kept reported 656 uW (364 uA) for 633 cells, with setup slack 9.25 ns and hold slack
0.48 ns at the slow corner. Other forms of the same logic, the rest flag taken from the
count before or after its update or set only on the arm clock, and the walk level tested on
its high bit, gave 658 to 690 uW, and the smallest is kept. With bench top's 366 uA at tt
the block now comes to about 730 uA at the flow's default activity, 10 uA above 720 uA, so
that estimate no longer holds the specification's whole-circuit current until the
controller's clock gating or a measure of its real switching rates comes.

## Standing aside and the arm after a release

Standing aside, the rest samples read through the track, the rise after a pump and the
rule that only one of two armed cells closes (after-pile note) add two registers a cell and
their logic. The flow bench in the CI run of commit 3977078 reported 752 uW (418 uA) for
679 cells, with setup slack 9.07 ns and hold slack 0.17 ns at the slow corner, against
656 uW and 633 cells before. With bench top's 366 uA at tt the estimate at the flow's
default activity comes to about 784 uA. Writing the end of a pump once and dropping a
redundant term of the late flag (commit 6b06196) brought the block to 708 uW (394 uA, 673
cells) in its CI run, with setup slack 8.72 ns and hold slack 0.31 ns at the slow corner,
or about 760 uA in all, which was held open in `signoff/pending` until the controller's
power was read at its real switching rates.

## At the record's switching

Every figure above uses OpenSTA's default activity, where each input toggles on a tenth of
the clocks and the logic's activity is propagated from there. The controller's inputs move
a few times a pulse and a read, so that estimate counts switching the block does not have:
in the report of 708 uW, the gates took 316 uW.

`flow/run.sh` now runs the model record's first 100 pulses (200 kHz Poisson, 1 MHz reads,
no quiet spell, 557 us) on the flow's final netlist in Icarus, with the kit's functional
cell models and one unit of delay on each register (`benches/record.py --netlist`). The
run dumps every pin of the controller (`model/record_vcd.sv`), and the typical session
reads that VCD with `read_vcd` before a second `report_power` on the same SPEF. Every pin
of the block but the antenna diode's takes its activity from the run, and the script fails
if any other pin is left without one. The gate-level record reads every pulse: 0 misses,
0 lost, 87 reads. Against the RTL in Icarus each read comes one clock later and differs by
at most 7 uV, because the model DAQ looks at os 1 ns after a clock edge, just as a
register's output now moves.

For the controller of commit 6b06196, in bench flow of the CI run of commit 661f8bb, the
report gives 347 uW (193 uA): 227 uW in the registers, 111 uW in the clock tree and 9 uW
in the gates. The default-activity report of the same block is still 708 uW and is printed
beside it. A 200-pulse run, once outside CI, gave the same 347 uW. With bench top's 366 uA
the whole circuit comes to about 558 uA at tt, against the specification's 720 uA, so the
open item is withdrawn. The gate-level record took 17.9 s of bench flow in that CI run.

The record's build in Icarus, which this run needs, had been broken by the last controller
change (Icarus record-mask note).
