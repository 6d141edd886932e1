# pk_fnd pulse lost by d_cosim

A whole-circuit run of bench release_phase at ss_hot (pile 0.50 us apart, grid 1.00 us
ahead, a first cut of the quick arm) printed a capture without a pk_fnd rise. The cell had
closed on the 0.3 V pulse's peak and was read within 0.94 mV, but pk_fnd stayed low.

## Cause

pk0 crossed half the supply at 3.245 us, 2 ns before a clock edge that also moved the
other cell to READ. Replayed in Icarus on the run's own pk, read and reset waveforms, the
controller raises pk_fnd at that pk edge and keeps it high until the cell closes 40 ns
later. So the pulse was lost in the co-simulation, not in the logic.

d_cosim hands an output change straight to the event queue, with no new time step, when
its input event lies within the model's output delay (1 ns by default) of the end of the
analog step. Both events fell in one step and both changed outputs. The second change
marked every output that it did not move as unchanged, which dropped the pk_fnd edge of the
first, while the Verilator side already counted pk_fnd as high.

## Fix

`benches/pdd_ctrl.inc` gives the model `delay=1p`, the smallest that d_cosim takes. An
output change now comes within 1 ps of its event, and any event earlier in the step cuts
the step there, so two events no longer share one output call unless they coincide. The
same run with the delay at 0.1 ns raised pk_fnd at 3.2459 us and passed.

## Results

The switch edges now follow the clock by 1 ps instead of 1 ns. Bench pair at tt took 29.3
CPU-seconds with the new delay and 33.7 with the old one, run side by side. In the CI run
of commit 2d136c8, which has the new delay, the whole-circuit rows are met but for the cases
of bench release_phase that are still lost (after-pile note), and the datasheet's table
gives their figures.
