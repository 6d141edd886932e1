// Reset test of pdd_ctrl for Icarus: unknown output bits in reset and after its release

`timescale 1ns / 100ps

module pdd_reset_tb;

  localparam int PERIOD = 20;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       read, reset, tsel, force_write, force_read;
  logic [1:0] pk;
  logic [1:0] wi, wg, rs, os;
  logic       pk_fnd, addr, valid;

  pdd_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  int unknowns = 0;
  int samples = 0;

  // Each output bit that is x or z at a sample counts once.
  task automatic sample(input string phase);
    logic [10:0] outputs;
    int          count;
    outputs = {wi, wg, rs, os, pk_fnd, addr, valid};
    count   = 0;
    for (int bit_index = 0; bit_index < 11; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) count++;
    if (count != 0)
      $display("unknown at %0t (%s): wi %b wg %b rs %b os %b pk_fnd %b addr %b valid %b",
               $time, phase, wi, wg, rs, os, pk_fnd, addr, valid);
    unknowns += count;
    samples++;
  endtask

  initial begin
    // inputs at rest: input on its baseline below vth, DAQ and test pins idle
    rst_n       = 1'b0;
    read        = 1'b0;
    reset       = 1'b0;
    tsel        = 1'b0;
    force_write = 1'b0;
    force_read  = 1'b0;
    pk          = 2'b11;

    // The first two rising edges pass rst_n through the release flops, so the check
    // starts on the third.
    repeat (2) @(posedge clk);
    repeat (20) begin
      @(posedge clk);
      #1;
      sample("in reset");
    end

    @(negedge clk);
    rst_n = 1'b1;
    repeat (200) begin
      @(posedge clk);
      #1;
      sample("after release");
      @(negedge clk);
      sample("after release");
    end

    $display("reset_unknowns %0d in %0d samples", unknowns, samples);
    $finish;
  end

endmodule
