// vth recovery checker shared by the controller's testbenches

`timescale 1ns / 100ps

// A cell lowers rs only vth_clocks clocks after the last rising rs of any cell, its own
// included, and after the last end of a track (rs falling under wg), since a reset dumps
// its held charge into vth and a tracking cell passes M1's current into it. Each rs fall
// counts as one pass or one failure.
module vth_recovery_check (
    input int         vth_clocks,
    input logic       clk,
    input logic [1:0] rs,
    input logic [1:0] wg
);

  int         passed = 0;
  int         failed = 0;
  int         edge_count = 0;
  int         rose_at = -1000;
  int         track_end_at = -1000;
  logic [1:0] rs_last = 2'b00;

  task automatic check_fall(input int c);
    int since;
    string cause;
    since = edge_count - (rose_at > track_end_at ? rose_at : track_end_at);
    cause = rose_at > track_end_at ? "an rs rise" : "a track's end";
    if (since >= vth_clocks) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0t: rs[%0d] falls %0d clocks after %s (wg %b)", $realtime, c, since, cause, wg);
    end
  endtask

  always @(posedge clk) begin
    #1;
    edge_count++;
    for (int c = 0; c < 2; c++)
      if (rs[c] === 1'b1 && rs_last[c] !== 1'b1) rose_at = edge_count;
    for (int c = 0; c < 2; c++)
      if (rs[c] === 1'b0 && rs_last[c] !== 1'b0) begin
        check_fall(c);
        if (wg[c] === 1'b1) track_end_at = edge_count;
      end
    rs_last = rs;
  end

endmodule
