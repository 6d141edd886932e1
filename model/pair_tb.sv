// One pair of pulses through pdd_ctrl and two model cells, read by the record's 1 MHz DAQ

`timescale 1ns / 1ps

module pair_tb;

  localparam real GRID_NS   = 1000.0;
  localparam real VTH       = 0.25;
  localparam real FIRST_NS  = 2000.0;
  localparam real AMPLITUDE = 1.1;

  real   spacing_ns = 1500.0;
  real   baseline   = 0.2;
  string log_name   = "pair.log";
  int    log_file;

  logic       clk, rst_n, read, reset;
  logic [1:0] pk, wi, wg, rs, os;
  logic       pk_fnd, addr, valid;
  real        vin, pdd_out;
  int         reads;

  shaper_source source (.vin(vin));

  pdd_model_pair #(.VTH(VTH)) pair (
      .vin, .rst_n, .read, .reset, .tsel(1'b0), .force_write(1'b0), .force_read(1'b0),
      .clk, .pk, .wi, .wg, .rs, .os, .pk_fnd, .addr, .valid, .pdd_out
  );

  initial begin
    rst_n = 1'b0;
    #100;
    rst_n = 1'b1;
  end

  task automatic wait_until(input real at_ns);
    if (at_ns > $realtime) #(at_ns - $realtime);
  endtask

  // pk_fnd and captures
  // The outputs leave x under the first reset, which is no edge. A gate that opens as its
  // reset closes is an arm given up, no capture; rs is read a nanosecond later, once every
  // output of that clock edge has settled.
  always @(posedge pk_fnd)
    if (rst_n === 1'b1) $fdisplay(log_file, "flag %.3f", $realtime);

  always @(negedge wg[0]) begin
    #1;
    if (rst_n === 1'b1 && rs[0] === 1'b0) $fdisplay(log_file, "capture %.3f 0", $realtime - 1.0);
  end

  always @(negedge wg[1]) begin
    #1;
    if (rst_n === 1'b1 && rs[1] === 1'b0) $fdisplay(log_file, "capture %.3f 1", $realtime - 1.0);
  end

  daq_grid daq (.clk, .valid, .os, .addr, .pdd_out, .log_file, .read, .reset, .reads);

  // run
  initial begin
    real second_ns;
    void'($value$plusargs("log=%s", log_name));
    void'($value$plusargs("spacing_ns=%f", spacing_ns));
    void'($value$plusargs("baseline=%f", baseline));
    log_file = $fopen(log_name, "w");
    if (log_file == 0) $fatal(1, "pair_tb: cannot open %s", log_name);

    // The source reads its baseline at each update, at most 50 ns apart, so the new one
    // holds long before the controller leaves reset.
    source.baseline = baseline;
    second_ns = FIRST_NS + spacing_ns;
    source.add_pulse(FIRST_NS, AMPLITUDE);
    source.add_pulse(second_ns, AMPLITUDE);
    $fdisplay(log_file, "pair %.3f %.6f", spacing_ns, baseline);

    wait_until(second_ns + 2000.0);
    $fdisplay(log_file, "pulse 0 %.3f %.6f", FIRST_NS, source.true_peak(FIRST_NS));
    $fdisplay(log_file, "pulse 1 %.3f %.6f", second_ns, source.true_peak(second_ns));
    wait_until(($floor(second_ns / GRID_NS) + 3.0) * GRID_NS);
    $fdisplay(log_file, "end %.3f", $realtime);
    $fclose(log_file);
    $finish;
  end

endmodule
