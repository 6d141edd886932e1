# Icarus reports unknown bits in a known concatenation

The pdd_ctrl testbench failed its reset check although every output was 0 or 1. Icarus 13
returns 1 from `$isunknown` on a concatenation such as `{wi, wg, rs}` even when all bits are
known, while it is right on a plain vector. The testbench now tests `^{...} === 1'bx`, which
is x whenever any bit is x or z.
