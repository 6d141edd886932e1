// vth recovery checker shared by the controller's testbenches

`timescale 1ns / 100ps

// A cell lowers rs only vth_clocks clocks after the last rising rs of any cell, since a
// reset dumps its held charge into vth. An armed cell holds about vth, so the end of its
// refresh (wg high) is measured from the other cell's rs only. Each rs fall counts as one
// pass or one failure.
module vth_recovery_check (
    input int         vth_clocks,
    input logic       clk,
    input logic [1:0] rs,
    input logic [1:0] wg
);

  int         passed = 0;
  int         failed = 0;
  int         edge_count = 0;
  int         rose_at [2] = '{0, 0};
  logic [1:0] rs_last = 2'b00;

  task automatic check_fall(input int c);
    int latest, since;
    latest = 1 - c;
    if (!wg[c] && rose_at[c] > rose_at[latest]) latest = c;
    since = edge_count - rose_at[latest];
    if (since >= vth_clocks) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0t: rs[%0d] falls %0d clocks after rs[%0d] rose (wg %b)",
               $realtime, c, since, latest, wg);
    end
  endtask

  always @(posedge clk) begin
    #1;
    edge_count++;
    for (int c = 0; c < 2; c++)
      if (rs[c] === 1'b1 && rs_last[c] !== 1'b1) rose_at[c] = edge_count;
    for (int c = 0; c < 2; c++)
      if (rs[c] === 1'b0 && rs_last[c] !== 1'b0) check_fall(c);
    rs_last = rs;
  end

endmodule
