# Test-pin skew could discard the held cap

force_write and force_read pass through separate two-flop synchronisers. When a tester drops
force_write and raises force_read close to one clock edge, the synchronised pins can both be
low for one clock. A controller that left test mode on that clock would send the forced cell
to empty and reset C_H before force_read arrived, so the READ measurement would see vth.

Test mode in pdd_ctrl now ends only after two low samples of both pins. During the single low
clock the forced cell keeps its state, and the testbench drives this skew and checks that rs
stays low until the cell is read out.
