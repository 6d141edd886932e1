// Poisson record of pdd_ctrl with two model cells, read by a 1 MHz DAQ

`timescale 1ns / 1ps

module record_tb;

  localparam real PERIOD_NS   = 20.0;
  localparam real RATE_HZ     = 200.0e3;
  localparam real GRID_NS     = 1000.0;
  localparam real SAMPLE_NS   = 440.0;
  localparam real VTH         = 0.25;
  localparam real SPELL_LEAK  = 100.0;  // V/s, the droop row's 100 mV/ms

  // record settings
  int    pulses   = 10000;
  int    seed     = 20230517;
  int unsigned state;
  real   spell_ms = 100.0;
  string log_name = "record.log";

  // controller and cells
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

  // The 3 pF ADC input keeps the last selected output while no cell drives it.
  initial pdd_out = VTH;
  always @(os or vout0 or vout1)
    if (os[0]) pdd_out = vout0;
    else if (os[1]) pdd_out = vout1;

  // clock rising at 5 ns as in the whole-circuit bench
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

  // pulse list
  real peak_ns[];
  real amplitude[];
  real spell_from_ns, spell_to_ns, last_ns;
  int  spell_after;
  int  log_file;
  bit  ready = 1'b0;

  // The full-range $random of IEEE 1364 Annex N, written out step by step. The $random
  // of Verilator follows a sequence of its own, and both simulators must draw the same
  // record from one seed.
  function automatic int unsigned annex_random();
    localparam real STEP = 0.00000011920928955078125;  // 2**-23
    real c, r;
    if (state == 0) state = 259341593;
    state = 69069 * state + 1;
    c = 1.0 + real'(state >> 9) * STEP;
    c = c + c * STEP;
    c = 4294967295.0 * (c - 1.0) - 2147483648.0;
    r = (c + 2147483648.0) / 4294967295.0;
    r = r * 4294967296.0 - 2147483648.0;
    return (r >= 0.0) ? int'(longint'($floor(r))) : int'(-longint'($floor(1.0 - r)));
  endfunction

  function automatic real uniform();
    return (annex_random() + 0.5) / 4294967296.0;
  endfunction

  function automatic void make_record();
    real t;
    state       = seed;
    peak_ns     = new[pulses];
    amplitude   = new[pulses];
    spell_after = pulses / 2;
    t = 5000.0;
    for (int i = 0; i < pulses; i++) begin
      t += -$ln(uniform()) * 1.0e9 / RATE_HZ;
      amplitude[i] = 0.1 + 1.0 * uniform();

      // After the quiet spell the smallest pulse comes first, since upward leakage on the
      // armed cell's hold node would hide it.
      if (i == spell_after) begin
        spell_from_ns = peak_ns[i - 1] + 10.0e3;
        spell_to_ns   = spell_from_ns + spell_ms * 1.0e6;
        t             = spell_to_ns + 1.0e3;
        amplitude[i]  = 0.1;
      end

      // Peaks sit on the 1 ns grid. A peak between grid points can leave the source a wait
      // below the 1 ps time precision, which Icarus runs as zero, so the source would loop
      // at one instant.
      peak_ns[i] = $floor(t + 0.5);
    end
    last_ns = peak_ns[pulses - 1];
  endfunction

  task automatic wait_until(input real at_ns);
    if (at_ns > $realtime) #(at_ns - $realtime);
  endtask

  // pulses are handed to the source well before they start
  initial begin
    wait (ready);
    for (int i = 0; i < pulses; i++) begin
      wait_until(peak_ns[i] - source.tpeak - 1000.0);
      source.add_pulse(peak_ns[i], amplitude[i]);
    end
  end

  // cell armed ahead of each peak, then the true peak once every neighbour is in
  logic [1:0] armed[];

  initial begin
    wait (ready);
    armed = new[pulses];
    for (int i = 0; i < pulses; i++) begin
      wait_until(peak_ns[i] - 100.0);
      armed[i] = wg;
    end
  end

  initial begin
    wait (ready);
    for (int i = 0; i < pulses; i++) begin
      wait_until(peak_ns[i] + 2000.0);
      $fdisplay(log_file, "pulse %0d %.3f %.6f %.6f %0d", i, peak_ns[i], amplitude[i],
                source.true_peak(peak_ns[i]), armed[i]);
    end
  end

  // leakage at the droop row's limit over the quiet spell and the first pulse after it
  real leak_saved[2];

  initial begin
    wait (ready);
    wait_until(spell_from_ns);
    leak_saved[0]       = cell0.leak_v_per_s;
    leak_saved[1]       = cell1.leak_v_per_s;
    cell0.leak_v_per_s  = SPELL_LEAK;
    cell1.leak_v_per_s  = SPELL_LEAK;
    $fdisplay(log_file, "spell %.3f %.3f", spell_from_ns, spell_to_ns);
    wait_until(spell_to_ns + 5.0e3);
    cell0.leak_v_per_s = leak_saved[0];
    cell1.leak_v_per_s = leak_saved[1];
  end

  // DAQ: read on a 1 MHz grid while valid is high, sample 440 ns after the output select
  // rises, reset at 600 ns
  int reads = 0;

  initial begin
    real tick, selected;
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

  // run
  initial begin
    if (!$value$plusargs("record=%s", log_name)) log_name = "record.log";
    void'($value$plusargs("pulses=%d", pulses));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("spell_ms=%f", spell_ms));
    log_file = $fopen(log_name, "w");
    if (log_file == 0) $fatal(1, "record_tb: cannot open %s", log_name);
    make_record();
    ready = 1'b1;
    $fdisplay(log_file, "record %0d %0d %.3f", pulses, seed, source.tpeak);

    wait_until(last_ns + 20.0e3);
    $fdisplay(log_file, "end %0d %0d %0d", pulses, reads, valid);
    $fclose(log_file);
    $finish;
  end

endmodule
