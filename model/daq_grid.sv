// DAQ on a 1 MHz read grid: read while valid is high, sample 440 ns after the output
// select rises, reset at 600 ns, each read written to the log

`timescale 1ns / 1ps

module daq_grid (
    input  logic       clk,
    input  logic       valid,
    input  logic [1:0] os,
    input  logic       addr,
    input  real        pdd_out,
    input  int         log_file,
    output logic       read,
    output logic       reset,
    output int         reads
);

  localparam real GRID_NS   = 1000.0;
  localparam real SAMPLE_NS = 440.0;

  task automatic wait_until(input real at_ns);
    if (at_ns > $realtime) #(at_ns - $realtime);
  endtask

  initial begin
    real tick, selected;
    read  = 1'b0;
    reset = 1'b0;
    reads = 0;
    forever begin
      tick = ($floor($realtime / GRID_NS) + 1.0) * GRID_NS;
      wait_until(tick);
      if (valid === 1'b1) begin
        read = 1'b1;
        selected = -1.0;

        // os changes only on a rising clock edge; polling there avoids a fork per read,
        // which Icarus does not free
        for (int edges = 0; edges < 15 && selected < 0.0; edges++) begin
          @(posedge clk);
          #1;
          if (os != 2'b00) selected = $realtime - 1.0;
        end

        wait_until(tick + 200.0);
        read = 1'b0;
        if (selected < 0.0) begin
          $fdisplay(log_file, "none %.3f", tick);
        end else begin
          wait_until(selected + SAMPLE_NS);
          $fdisplay(log_file, "read %.3f %0d %.6f %b", $realtime, addr, pdd_out, os);
        end
        reads++;
        wait_until(tick + 600.0);
        reset = 1'b1;
        wait_until(tick + 700.0);
        reset = 1'b0;
      end
    end
  end

endmodule
