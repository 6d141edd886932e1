# Constraints of pdd_ctrl, the controller of ullpeak, at 50 MHz.
# Read by the stock flow at every stage and again by flow/run.sh on the final block.

current_design pdd_ctrl

set period 20.0
create_clock -name clk -period $period [get_ports clk]
# jitter of the chip's clock and the flow's estimate of the tree before it is built
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on every cell and net delay, early and late, at each corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Every input but the clock is asynchronous to clk: pk comes from the cells'
# comparators, read and reset from the DAQ, the test pins from the chip's pads and
# rst_n from the chip's reset. Each is sampled by a two-register synchroniser (rst_n:
# asserted at once, released through two registers). The input delay is the share of
# the period that the wire up to the controller may take, so the first synchroniser
# stage still sees a full period less that share.
set async_inputs [get_ports {pk[*] read reset tsel force_write force_read rst_n}]
set_input_delay -clock clk -max [expr {0.2 * $period}] $async_inputs
set_input_delay -clock clk -min 0.0 $async_inputs
# An asynchronous input has no hold relation to clk: a change caught one clock early
# or late is what the synchroniser is for, and rst_n's removal is synchronised the same way.
set_false_path -hold -from $async_inputs

# The switch drivers (wi, wg, rs, os) and pk_fnd, addr and valid leave the controller
# for the cells and the DAQ. pk_fnd is pk gated without a register, so its path from
# pk is combinational and also fits within the period.
set outputs [all_outputs]
set_output_delay -clock clk -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs

# Inputs arrive through a small buffer; each output drives a cell's switch gates and
# local inverter (about 30 fF for wi, the largest) or the DAQ's input, with wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 $outputs
