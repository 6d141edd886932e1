// One pair of pulses through pdd_ctrl and two model cells, read by the record's 1 MHz DAQ

`timescale 1ns / 1ps

module pair_tb;

  localparam real PERIOD_NS = 20.0;
  localparam real GRID_NS   = 1000.0;
  localparam real SAMPLE_NS = 440.0;
  localparam real VTH       = 0.25;
  localparam real FIRST_NS  = 2000.0;
  localparam real AMPLITUDE = 1.1;

  real   spacing_ns = 1500.0;
  real   baseline   = 0.2;
  string log_name   = "pair.log";
  int    log_file;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       read = 1'b0;
  logic       reset = 1'b0;
  logic [1:0] pk, wi, wg, rs, os;
  logic       pk_fnd, addr, valid;
  real        vin, vth, vout0, vout1, hold0, hold1, pdd_out;

  assign vth = VTH;

  shaper_source source (.vin(vin));

  pdh_model cell0 (
      .vin(vin), .vth(vth), .wi(wi[0]), .wg(wg[0]), .rs(rs[0]), .os(os[0]),
      .pk(pk[0]), .vout(vout0), .hold(hold0)
  );

  pdh_model cell1 (
      .vin(vin), .vth(vth), .wi(wi[1]), .wg(wg[1]), .rs(rs[1]), .os(os[1]),
      .pk(pk[1]), .vout(vout1), .hold(hold1)
  );

  pdd_ctrl ctrl (
      .clk(clk), .rst_n(rst_n), .read(read), .reset(reset),
      .tsel(1'b0), .force_write(1'b0), .force_read(1'b0),
      .pk(pk), .wi(wi), .wg(wg), .rs(rs), .os(os),
      .pk_fnd(pk_fnd), .addr(addr), .valid(valid)
  );

  // ADC input
  initial pdd_out = VTH;
  always @(os or vout0 or vout1)
    if (os[0]) pdd_out = vout0;
    else if (os[1]) pdd_out = vout1;

  initial begin
    #5;
    forever begin
      clk = 1'b1;
      #(PERIOD_NS / 2);
      clk = 1'b0;
      #(PERIOD_NS / 2);
    end
  end

  initial begin
    rst_n = 1'b0;
    #100;
    rst_n = 1'b1;
  end

  task automatic wait_until(input real at_ns);
    if (at_ns > $realtime) #(at_ns - $realtime);
  endtask

  // pk_fnd and captures
  // The outputs leave x under the first reset, which is no edge.
  always @(posedge pk_fnd)
    if (rst_n === 1'b1) $fdisplay(log_file, "flag %.3f", $realtime);

  always @(negedge wg[0])
    if (rst_n === 1'b1) $fdisplay(log_file, "capture %.3f 0", $realtime);

  always @(negedge wg[1])
    if (rst_n === 1'b1) $fdisplay(log_file, "capture %.3f 1", $realtime);

  // DAQ
  initial begin
    real tick, selected;
    forever begin
      tick = ($floor($realtime / GRID_NS) + 1.0) * GRID_NS;
      wait_until(tick);
      if (valid === 1'b1) begin
        read = 1'b1;
        selected = -1.0;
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
          $fdisplay(log_file, "read %.3f %0d %.6f", $realtime, addr, pdd_out);
        end
        wait_until(tick + 600.0);
        reset = 1'b1;
        wait_until(tick + 700.0);
        reset = 1'b0;
      end
    end
  end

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
