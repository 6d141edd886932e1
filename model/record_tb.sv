// Poisson record of pdd_ctrl with two model cells, read by a 1 MHz DAQ

`timescale 1ns / 1ps

module record_tb;

  localparam real RATE_HZ     = 200.0e3;
  localparam real VTH         = 0.25;
  localparam real SPELL_LEAK  = 100.0;  // V/s, the droop row's 100 mV/ms

  // record settings
  int    pulses   = 10000;
  int    seed     = 20230517;
  int unsigned state;
  real   spell_ms = 100.0;
  string log_name = "record.log";

  // controller and cells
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

  // cells armed ahead of each peak, then the true peak once every neighbour is in
  // A cell counts if it was armed 100 ns before the peak or arms within those 100 ns, since
  // a cell that arms on a pulse's rise may still take it.
  logic [1:0] armed[];
  int         sampled = 0;

  initial begin
    wait (ready);
    armed = new[pulses];
    for (int i = 0; i < pulses; i++) begin
      wait_until(peak_ns[i] - 100.0);
      armed[i] = wg;
      sampled = i + 1;
    end
  end

  // Icarus cannot select a bit of a dynamic array's element, so the mask is or-ed in
  task automatic armed_late(input int c);
    for (int i = sampled - 1; i >= 0 && peak_ns[i] >= $realtime; i--)
      armed[i] = armed[i] | (2'b01 << c);
  endtask

  always @(posedge wg[0]) if (ready) armed_late(0);
  always @(posedge wg[1]) if (ready) armed_late(1);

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
    leak_saved[0]       = pair.cell0.leak_v_per_s;
    leak_saved[1]       = pair.cell1.leak_v_per_s;
    pair.cell0.leak_v_per_s  = SPELL_LEAK;
    pair.cell1.leak_v_per_s  = SPELL_LEAK;
    $fdisplay(log_file, "spell %.3f %.3f", spell_from_ns, spell_to_ns);
    wait_until(spell_to_ns + 5.0e3);
    pair.cell0.leak_v_per_s = leak_saved[0];
    pair.cell1.leak_v_per_s = leak_saved[1];
  end

  daq_grid daq (.clk, .valid, .os, .addr, .pdd_out, .log_file, .read, .reset, .reads);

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
