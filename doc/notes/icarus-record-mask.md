# Icarus stops on a bit of the record's armed mask

Once the record counted a cell that arms in the 100 ns before a peak (after-pile note),
`model/record_tb.sv` set that cell's bit in the pulse's armed mask with `armed[i][c]`,
where `armed` is a dynamic array of 2-bit vectors. Verilator builds it, but Icarus 13
stops its elaboration on a failed assertion at that line, so `make record-icarus` failed,
and so would the record on the routed netlist that bench flow runs for its power report.
CI did not see it, since the record in CI runs in Verilator.

The task now or-s the cell's bit into the whole element,
`armed[i] = armed[i] | (2'b01 << c)`. The 100-pulse record with no quiet spell writes the
same log in Icarus and in Verilator (`benches/record.py --pulses 100 --spell-ms 0`, run
once in each). The full record in Icarus (`make record-icarus`, about 20 minutes) was not
run after the fix.
