# Planted fault: a hold capacitor unit left out is no longer caught

The planted circuit fault `hold_capacitor_unit_left_out` leaves one of the two 22.4 um hold
capacitor units out of both the rectifier schematic and the drawing, so LVS still matches
and the hold capacitance falls from about 2.95 to 1.88 pF. Before the hold dummies it
pushed the pair error past 4 mV at ss_cold and was caught by row pair_error.

Cause: the hold dummies (hold-dummy note) took the +1.7 to +3.3 mV that every held peak used
to read high down to within about 1.7 mV of zero. With the smaller capacitance both the step
that the dummies cancel and their own charge grow, so the error stays well inside the
rows. On a patched copy (`signoff sim` of pair and model at each corner) the pair error is
1.18 mV at ss_cold and 2.96 mV at ff_hot, and the model's record gives at most 3.67 mV and
an rms error of 2.23 mV at ff_hot, where row record_rms_error, stated at tt, does not apply
(0.59 mV at tt). The faults check of the CI run of commit a0c6873 confirms it: no item of
pair_error went from pass to fail (1.50, 1.18 and 2.96 mV at tt, ss_cold and ff_hot).

Fix: the fault stays in as it was, as a listed miss in `signoff/pending`, and is not
aimed at another row. The circuit fault that moves a figure of the model is now
`hold_dummies_on_wgb`: the dummies' gates on wgb, the complement of their control, which
fits a hold step of +1.8 to +3.2 mV at tt and takes the record's rms error to 3.20 mV,
caught by row record_rms_error in the same CI run.

Later the fault was aimed at row write_loop_phase_margin, where it moves a figure most for
the least CPU. On a patched copy the WRITE loop keeps 53.7 deg at ff_hot against at least 45
deg (63.4 deg without it), because the loop's zero on the hold capacitor units moves to
about twice its frequency. The writeloop bench costs about 20 CPU-s at five corners, where
pair cost some 13 CPU-minutes. It is still a listed miss (CI CPU budget note).
