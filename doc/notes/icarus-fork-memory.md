# Icarus keeps the memory of every disabled fork

The first 10,000-pulse record grew to 24 GB within seven minutes and was killed by the
kernel. Icarus 13 does not free a `fork ... join_any` block once its other branches are
disabled, by name or with `disable fork`. A loop of `fork #50; @(event); join_any` followed
by a disable holds about 2.8 kB more on every pass, so 100,000 passes (5 ms of a 50 ns idle
loop) take 280 MB, while the same loop with a plain `#50` stays at 7 MB.

The record and the logic testbench wait for the output select by polling it one nanosecond
after each rising clock edge, since os only changes there. `benches/icarus.py` limits every
simulation it starts to 4 GB of address space, so a run that still leaks stops with an
allocation error and a non-zero status instead of taking the machine's memory.

The shaper source and the model cell now end an idle wait on an alarm of their own. Each
wait takes a fresh token, schedules `alarm <= #(wait) token` and waits on `@(alarm or wake)`
until the alarm carries that token or a wake-up has been counted. An alarm left from a wait
that ended early carries an old token and is ignored, so a wait ends exactly where the fork
ended it, and the 100-pulse record writes the same log as before. The full record in Icarus
now stays below 10 MB.

A second trap was found alongside it. A pulse peaking between points of the 1 ps time grid
could give the source a wait shorter than 1 ps, which Icarus runs as zero, and the source
then looped at one instant. The record places every peak on the 1 ns grid.
