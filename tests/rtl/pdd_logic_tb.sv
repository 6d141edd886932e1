// Self-checking testbench of pdd_ctrl with two model cells and a scoreboard of the reads

`timescale 1ns / 1ps

module pdd_logic_tb;

  localparam real PERIOD_NS  = 20.0;
  localparam real VTH        = 0.25;
  localparam real SAMPLE_NS  = 440.0;
  localparam real SPELL_LEAK = 100.0;  // V/s, the droop row's 100 mV/ms

  // The record judges accuracy. Here a read only has to name its pulse, and the heights
  // within each sequence lie at least 100 mV apart.
  localparam real MATCH_V = 0.020;

  logic       clk;
  logic       rst_n = 1'b0;
  logic       read = 1'b0;
  logic       reset = 1'b0;
  logic       tsel = 1'b0;
  logic       force_write = 1'b0;
  logic       force_read = 1'b0;
  logic [1:0] pk, wi, wg, rs, os;
  logic       pk_fnd, addr, valid;
  real        vin, pdd_out;

  shaper_source source (.vin(vin));

  pdd_model_pair #(.VTH(VTH)) cells (.*);

  // bookkeeping
  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  task automatic wait_until(input real at_ns);
    if (at_ns > $realtime) #(at_ns - $realtime);
  endtask

  // the cell armed to take the next pulse; beside a cell standing aside, the other one
  function automatic int armed_cell();
    if (wg == 2'b11) return cells.ctrl.aside == 2'b01 ? 1 : (cells.ctrl.aside == 2'b10 ? 0 : -1);
    return wg == 2'b01 ? 0 : (wg == 2'b10 ? 1 : -1);
  endfunction

  // arming reference
  // The reference keeps its own view of the cells: free after the DAQ resets a read-out
  // cell or after a stand-down, taken at an arm, full at a capture. A free cell arms,
  // whatever the input, once it has rested empty for the recovery time and no cell is
  // armed, or the armed cell stands aside (parked past its timed walks, which the
  // controller decides from the cells' pk and the reference reads from it). Arms
  // alternate, and a cell that is not ready leaves its turn to the other. rst_n and the
  // test pins clear it like the controller.
  bit ref_free [2] = '{1'b1, 1'b1};
  bit ref_turn = 1'b0;
  int ref_armed = -1;
  int ref_reading = -1;
  int test_quiet = 0;
  int empty_clocks [2] = '{0, 0};

  function automatic bit ref_ready(input int c);
    return ref_free[c] && empty_clocks[c] >= cells.ctrl.RECOVER_CLOCKS;
  endfunction

  function automatic int next_arm();
    if (ref_armed >= 0 && !cells.ctrl.aside[ref_armed]) return -1;
    if (ref_ready(ref_turn)) return ref_turn;
    if (ref_ready(!ref_turn)) return !ref_turn;
    return -1;
  endfunction

  // clocks each cell has rested empty, sampled between edges
  always @(negedge clk)
    for (int c = 0; c < 2; c++)
      empty_clocks[c] = wi[c] && !wg[c] && rs[c] && !os[c] ? empty_clocks[c] + 1 : 0;

  function automatic void ref_clear();
    ref_free    = '{1'b1, 1'b1};
    ref_armed   = -1;
    ref_reading = -1;
  endfunction

  always @(negedge rst_n) begin
    ref_clear();
    ref_turn = 1'b0;
  end

  // Test mode lasts three clocks beyond the pins behind the synchronisers, so the first
  // normal arm shows on the fourth edge after they fall.
  always @(posedge clk)
    if (force_write || force_read) begin
      ref_clear();
      test_quiet = 0;
    end else if (test_quiet < 8) begin
      test_quiet++;
    end

  task automatic note_arm(input int c);
    int expected;
    if (test_quiet < 4) begin
      check(c == tsel, $sformatf("test mode arms cell %0d with tsel %b", c, tsel));
    end else begin
      expected = next_arm();
      check(c == expected, $sformatf("cell %0d armed where the reference arms %0d (ready %b%b, turn %0d)",
                                     c, expected, ref_ready(1), ref_ready(0), ref_turn));
      ref_armed   = c;
      ref_free[c] = 1'b0;
      ref_turn    = !c;
    end
  endtask

  always @(posedge wg[0]) if (rst_n) note_arm(0);
  always @(posedge wg[1]) if (rst_n) note_arm(1);

  // The reference's armed cell must be the one that wg shows.
  task automatic check_armed(input string name);
    check(ref_armed >= 0 && armed_cell() == ref_armed,
          $sformatf("%s: cell %0d armed as the reference expects (wg %b)", name, ref_armed, wg));
  endtask

  // largest vin since the last clear, the truth of a capture
  real vin_top;

  always @(vin)
    if (vin > vin_top) vin_top = vin;

  // scoreboard
  real   expected_value[$];
  int    expected_cell[$];
  string expected_name[$];

  // Expect the pulse that peaks at peak_ns to be captured by the cell armed ahead of it,
  // with the largest vin around the peak as its truth. Returns after the peak.
  task automatic note_capture(input real peak_ns, input string name);
    int slot;
    wait_until(peak_ns - 200.0);
    vin_top = vin;
    wait_until(peak_ns - 100.0);
    check_armed($sformatf("%s ahead of the peak", name));
    slot = ref_armed;
    ref_armed = -1;
    wait_until(peak_ns + 200.0);
    expected_value.push_back(vin_top);
    expected_cell.push_back(slot);
    expected_name.push_back(name);
  endtask

  task automatic note_lost(input real peak_ns, input string name);
    wait_until(peak_ns - 100.0);
    check(wg == 2'b00 && next_arm() < 0 && ref_armed < 0,
          $sformatf("%s: no cell armed with both full (wg %b)", name, wg));
  endtask

  // DAQ handshake from now: read for 200 ns, sample 440 ns after the output select rises,
  // reset from 600 to 700 ns, done at 1 us.
  task automatic daq(input bit do_read, input bit do_reset, input string name);
    real  start, selected;
    logic had_valid;
    start = $realtime;
    had_valid = valid;
    selected = -1.0;
    if (do_read) begin
      read = 1'b1;
      for (int edges = 0; edges < 15 && selected < 0.0; edges++) begin
        @(posedge clk);
        #1;
        if (os != 2'b00) selected = $realtime - 1.0;
      end
      wait_until(start + 200.0);
      read = 1'b0;

      if (selected < 0.0) begin
        check(!had_valid, $sformatf("%s: read with valid high selects a cell", name));
      end else if (!had_valid) begin
        check(1'b0, $sformatf("%s: read with nothing valid selected cell %0d", name, addr));
      end else if (expected_value.size() == 0) begin
        check(1'b0, $sformatf("%s: read of cell %0d with nothing expected", name, addr));
      end else begin
        real   value;
        int    slot;
        string what;
        wait_until(selected + SAMPLE_NS);
        value = expected_value.pop_front();
        slot  = expected_cell.pop_front();
        what  = expected_name.pop_front();
        ref_reading = slot;
        check(addr == slot && os == (2'b01 << slot),
              $sformatf("%s: %s read from cell %0d (addr %b, os %b)", name, what, slot, addr, os));
        check(pdd_out - value <= MATCH_V && value - pdd_out <= MATCH_V,
              $sformatf("%s: %s read as %.4f V, truth %.4f V", name, what, pdd_out, value));
      end
    end
    if (do_reset) begin
      wait_until(start + 600.0);
      reset = 1'b1;
      if (ref_reading >= 0) ref_free[ref_reading] = 1'b1;
      ref_reading = -1;
      wait_until(start + 700.0);
      reset = 1'b0;
    end
    wait_until(start + 1000.0);
  endtask

  // read until valid falls, then nothing may be left expected
  task automatic drain(input string name);
    int reads;
    reads = 0;
    while (valid && reads < 4) begin
      daq(1'b1, 1'b1, name);
      reads++;
    end
    #(3 * PERIOD_NS);
    check(!valid, $sformatf("%s: valid low after %0d reads", name, reads));
    check(expected_value.size() == 0,
          $sformatf("%s: every capture read (%0d left)", name, expected_value.size()));
    expected_value.delete();
    expected_cell.delete();
    expected_name.delete();
  endtask

  // wait for an armed cell on the baseline
  task automatic armed_within(input real limit_ns, input string name);
    real start;
    start = $realtime;
    while (armed_cell() < 0 && $realtime - start < limit_ns) #(PERIOD_NS);
    check_armed($sformatf("%s on the baseline", name));
  endtask

  vth_recovery_check recovery (.vth_clocks(cells.ctrl.VTH_CLOCKS), .clk, .rs, .wg);

  // pk_fnd pulses against captures outside test mode: each capture follows one pulse
  int         fnd_rises = 0;
  int         captures = 0;
  int         unannounced = 0;
  int         clock_count = 0;
  int         fnd_clock = -100;
  logic [2:0] last_switches [2] = '{3'b101, 3'b101};

  always @(posedge pk_fnd)
    if (rst_n && test_quiet >= 8 && !force_write && !force_read) begin
      fnd_rises++;
      fnd_clock = clock_count;
    end

  always @(posedge clk) begin
    #1;
    clock_count++;
    for (int c = 0; c < 2; c++) begin
      if (last_switches[c] == 3'b110 && {wi[c], wg[c], rs[c]} == 3'b100 && test_quiet >= 8) begin
        captures++;
        if (clock_count - fnd_clock > 4) unannounced++;
      end
      // a stand-down frees the cell for the reference
      if (last_switches[c] == 3'b110 && {wi[c], wg[c], rs[c]} == 3'b101 && test_quiet >= 8) begin
        ref_free[c] = 1'b1;
        if (ref_armed == c) ref_armed = -1;
      end
      last_switches[c] = {wi[c], wg[c], rs[c]};
    end
  end

  // tracks of an armed cell: walks and refreshes
  int refreshes = 0;

  real walk_times [$];
  real valid_rise = -1.0;

  always @(posedge valid) valid_rise = $realtime;

  always @(posedge rs[0]) if (wg[0]) begin
    refreshes++;
    walk_times.push_back($realtime);
  end

  always @(posedge rs[1]) if (wg[1]) begin
    refreshes++;
    walk_times.push_back($realtime);
  end

  // A hung wait must still end the run with a failure.
  initial begin
    #20ms;
    failed++;
    $display("FAIL at %0.1f ns: testbench timed out", $realtime);
    $display("%0d passed, %0d failed", passed + recovery.passed, failed + recovery.failed);
    $finish_and_return(1);
  end

  initial begin
    real t, peak, first, second, queued_after;
    int  slot, rises, crossings;

    #100;
    rst_n = 1'b1;
    armed_within(2000.0, "start");
    check(wg == 2'b01, "cell 0 armed first");

    // order and addresses, and a pulse with both cells full
    t = $realtime;
    fork
      begin
        note_capture(t + 2000.0, "order 0.5 V");
        note_capture(t + 5000.0, "order 0.9 V");
        note_lost(t + 8000.0, "order 0.7 V with both cells full");
      end
      begin
        source.add_pulse(t + 2000.0, 0.3);
        source.add_pulse(t + 5000.0, 0.7);
        source.add_pulse(t + 8000.0, 0.5);
      end
    join
    check(expected_cell.size() == 2 && expected_cell[0] != expected_cell[1],
          "order: the two captures in different cells");
    wait_until(t + 10000.0);
    check(valid === 1'b1, "order: valid with both cells full");
    daq(1'b1, 1'b1, "order first read");
    check(valid === 1'b1, "order: valid after the first read");
    daq(1'b1, 1'b1, "order second read");
    check(valid === 1'b0, "order: valid low after the second read");
    daq(1'b1, 1'b1, "order read with nothing valid");
    check(os == 2'b00 && expected_value.size() == 0, "order: the lost pulse is never read");
    drain("order");

    // read with nothing valid while a capture rises, reset at its peak, reset without read
    armed_within(3000.0, "handshake");
    t = $realtime;
    peak = t + 2000.0;
    source.add_pulse(peak, 0.8);
    fork
      note_capture(peak, "handshake 1.0 V");
      begin
        wait_until(peak - 650.0);
        daq(1'b1, 1'b1, "read during a capture");
      end
    join
    wait_until(peak + 1000.0);
    check(valid === 1'b1, "handshake: capture queued after a read and reset during it");
    daq(1'b0, 1'b1, "reset without read");
    slot = expected_cell.size() != 0 ? expected_cell[0] : 0;
    check(valid === 1'b1 && os == 2'b00 && !wi[slot] && !rs[slot],
          "handshake: reset without read keeps the cell held");
    daq(1'b1, 1'b0, "read after a reset without read");
    check(os != 2'b00 && valid === 1'b0, "handshake: cell read out until its reset");
    daq(1'b0, 1'b1, "late reset");
    drain("handshake");

    // A cell released on the falling tail of a large pulse arms on it at once, records
    // nothing from the tail, and takes the next pulse.
    armed_within(3000.0, "tail");
    t = $realtime;
    first = t + 2000.0;
    second = t + 5000.0;
    source.add_pulse(first, 0.2);
    source.add_pulse(second, 1.1);
    source.add_pulse(second + 4000.0, 0.5);
    note_capture(first, "tail 0.4 V");
    fork
      note_capture(second, "tail 1.3 V");
      begin
        wait_until(second - 500.0);
        daq(1'b1, 1'b1, "read releasing on the tail");
      end
    join
    wait_until(second + 400.0);
    check_armed("tail: the released cell on the tail");
    check(vin > VTH + 0.2, $sformatf("tail: the tail is still well above vth (%.3f V)", vin));
    rises = fnd_rises;
    wait_until(second + 2500.0);
    check_armed("tail: the released cell below vth");
    check(fnd_rises == rises, $sformatf("tail: no pk_fnd on the tail (%0d)", fnd_rises - rises));
    daq(1'b1, 1'b1, "tail read of the large pulse");
    check(valid === 1'b0, "tail: nothing queued from the tail");
    note_capture(second + 4000.0, "tail 0.7 V after");
    wait_until(second + 5000.0);
    drain("tail");

    // pile-up 300 ns apart is one capture at the top of the sum; a pair 1.5 us apart is two
    armed_within(3000.0, "pile-up");
    t = $realtime;
    first = t + 2000.0;
    source.add_pulse(first, 0.4);
    source.add_pulse(first + 300.0, 0.4);
    wait_until(first - 100.0);
    check_armed("pile-up ahead of the pile");
    slot = ref_armed;
    ref_armed = -1;
    vin_top = vin;
    wait_until(first + 600.0);
    expected_value.push_back(vin_top);
    expected_cell.push_back(slot);
    expected_name.push_back("pile-up top");
    wait_until(first + 2000.0);
    check(valid === 1'b1, "pile-up: the pile is queued");
    drain("pile-up");

    armed_within(3000.0, "pair");
    t = PERIOD_NS * $ceil($realtime / PERIOD_NS);
    first = t + 2000.0;
    source.add_pulse(first, 1.1);
    source.add_pulse(first + 1500.0, 0.1);
    walk_times.delete();
    note_capture(first, "pair 1.3 V");
    check(ref_armed >= 0 && vin > VTH + 0.2, "pair: the other cell arms on the tail");
    note_capture(first + 1500.0, "pair 0.3 V on the tail");
    queued_after = valid_rise - first;
    check(walk_times.size() > 0 && queued_after > 0.0 && queued_after < 300.0,
          $sformatf("pair: capture queued %0.0f ns after the peak, the other cell walks down the tail", queued_after));
    wait_until(first + 2500.0);
    drain("pair");

    // The same pair with the DAQ's read and reset of the first cell stepped by one clock
    // from the first clock where its capture is valid. Before the tail arm these steps
    // crossed the other cell's arm; now that cell arms right after the capture, before any
    // reset can come, and the steps cross its walks down the tail instead. A walk waits for
    // vth to recover, and the cell still takes the second pulse.
    crossings = 0;
    for (int step = 0; step <= 16; step++) begin
      string name;
      real   reset_at;
      name = $sformatf("read %0d ns after the capture", int'(queued_after) + (step + 1) * int'(PERIOD_NS));
      armed_within(3000.0, name);
      t = PERIOD_NS * $ceil($realtime / PERIOD_NS);
      first = t + 2000.0;
      source.add_pulse(first, 1.1);
      source.add_pulse(first + 1500.0, 0.1);
      walk_times.delete();
      reset_at = first + queued_after + (step + 1) * PERIOD_NS + 600.0;
      fork
        begin
          note_capture(first, {name, ", 1.3 V"});
          note_capture(first + 1500.0, {name, ", 0.3 V on the tail"});
        end
        begin
          wait_until(reset_at - 600.0);
          daq(1'b1, 1'b1, name);
        end
      join
      foreach (walk_times[i])
        if (walk_times[i] > reset_at - cells.ctrl.VTH_CLOCKS * PERIOD_NS && walk_times[i] < reset_at + cells.ctrl.VTH_CLOCKS * PERIOD_NS)
          crossings++;
      wait_until(first + 2500.0);
      drain(name);
    end
    check(crossings > 0, $sformatf("pair: %0d resets next to a walk", crossings));

    // Two 1.3 V pulses 1.3 us apart, and 1.5 us apart on a 0.22 V baseline, which the arm
    // below vth lost: the other cell arms on the first pulse's tail and takes the second.
    for (int variant = 0; variant < 2; variant++) begin
      string name;
      real   spacing;
      spacing = variant == 0 ? 1300.0 : 1500.0;
      name = $sformatf("pair of 1.3 V %0.0f ns apart on %0.2f V", spacing, variant == 0 ? 0.2 : 0.22);
      armed_within(3000.0, name);
      source.baseline = variant == 0 ? 0.2 : 0.22;
      t = PERIOD_NS * $ceil($realtime / PERIOD_NS);
      first = t + 2000.0;
      source.add_pulse(first, 1.1);
      source.add_pulse(first + spacing, 1.1);
      note_capture(first, {name, ", first"});
      note_capture(first + spacing, {name, ", second"});
      wait_until(first + spacing + 1000.0);
      drain(name);
      source.baseline = 0.2;
    end

    // Both cells are read and reset during a long pile. The old rule kept both empty until
    // the pile ended and let the turn pick one. Now the cell read first arms on the tail of
    // the pile's 1.3 V pulse and takes the 1.0 V pulse piled on it, and the other cell arms
    // on the remaining tail and takes the pulse after the pile. The cell that fills first
    // holds the turn, and each cell takes that place once.
    for (int first_cell = 1; first_cell >= 0; first_cell--) begin
      string name;
      name = $sformatf("turn of cell %0d", first_cell);
      armed_within(3000.0, name);
      if (ref_armed != first_cell) begin
        peak = $realtime + 2000.0;
        source.add_pulse(peak, 0.2);
        note_capture(peak, {name, ", lead-in 0.4 V"});
        wait_until(peak + 1000.0);
        drain({name, ", lead-in"});
        armed_within(3000.0, name);
      end
      t = PERIOD_NS * $ceil($realtime / PERIOD_NS);
      peak = t + 7000.0;
      source.add_pulse(peak - 5000.0, 0.2);
      source.add_pulse(peak - 2500.0, 0.4);
      source.add_pulse(peak, 1.1);
      source.add_pulse(peak + 1000.0, 0.8);
      source.add_pulse(peak + 4000.0, 0.3);
      note_capture(peak - 5000.0, {name, ", 0.4 V"});
      note_capture(peak - 2500.0, {name, ", 0.6 V"});
      check(ref_turn == first_cell && expected_cell.size() == 2 && expected_cell[0] == first_cell,
            $sformatf("%s: cell %0d full first", name, first_cell));
      wait_until(peak - 700.0);
      fork
        begin
          daq(1'b1, 1'b1, "first read in the pile");
          daq(1'b1, 1'b1, "second read in the pile");
        end
        begin
          wait_until(peak + 400.0);
          check(ref_armed == first_cell && vin > VTH + 0.2,
                $sformatf("%s: cell %0d arms on the tail (%.3f V)", name, first_cell, vin));
          note_capture(peak + 1000.0, {name, ", 1.0 V on the tail"});
        end
      join
      wait_until(peak + 2500.0);
      check_armed({name, " after the pile"});
      check(ref_armed == !first_cell, $sformatf("%s: cell %0d armed after the pile", name, !first_cell));
      note_capture(peak + 4000.0, {name, ", 0.5 V after the pile"});
      wait_until(peak + 5000.0);
      drain(name);
    end

    // Two piled pulses 1.35 us apart whose sum dips below vth for about 120 ns. The other
    // cell arms in the dip while the second pulse already rises, and must record that
    // pulse once, with its own height.
    armed_within(3000.0, "dip");
    t = PERIOD_NS * $ceil($realtime / PERIOD_NS);
    first = t + 2000.0;
    source.add_pulse(first, 0.783);
    source.add_pulse(first + 1352.0, 0.394);
    note_capture(first, "dip 0.98 V");
    note_capture(first + 1352.0, "dip 0.60 V after the dip");
    wait_until(first + 2500.0);
    drain("dip");

    // refresh of an armed cell against upward leakage at the droop row's limit
    armed_within(3000.0, "refresh");
    slot = ref_armed;
    cells.cell0.leak_v_per_s = SPELL_LEAK;
    cells.cell1.leak_v_per_s = SPELL_LEAK;
    refreshes = 0;
    #1ms;
    check(refreshes >= 12, $sformatf("refresh: %0d refresh pulses in 1 ms", refreshes));
    check(armed_cell() == slot, "refresh: the cell stays armed");
    peak = $realtime + 2000.0;
    source.add_pulse(peak, 0.1);
    note_capture(peak, "refresh 0.3 V after 1 ms");
    cells.cell0.leak_v_per_s = 0.0;
    cells.cell1.leak_v_per_s = 0.0;
    wait_until(peak + 1000.0);
    drain("refresh");

    // rst_n in the middle of a capture clears it, and the next pulse is read alone
    armed_within(3000.0, "rst_n");
    t = $realtime;
    peak = t + 2000.0;
    source.add_pulse(peak, 0.8);
    source.add_pulse(peak + 5000.0, 0.4);
    wait_until(peak - 150.0);
    rst_n = 1'b0;
    #100;
    check(wg == 2'b00 && rs == 2'b11 && !valid, "rst_n: both cells empty at once");
    rst_n = 1'b1;
    wait_until(peak + 3000.0);
    check(!valid && armed_cell() == 0, "rst_n: nothing queued, cell 0 armed again");
    note_capture(peak + 5000.0, "rst_n 0.6 V after");
    wait_until(peak + 6000.0);
    drain("rst_n");

    // test pins: force_write captures on the chosen cell and keeps it armed, force_read then
    // shows the held peak with its address, and leaving test mode clears both cells
    armed_within(3000.0, "force_write");
    tsel = 1'b1;
    force_write = 1'b1;
    #1000;
    check(wg == 2'b10 && wi[0] && rs[0] && !valid, "force_write: cell 1 armed, cell 0 empty, FIFO clear");
    t = $realtime;
    peak = t + 2000.0;
    source.add_pulse(peak, 0.6);
    wait_until(peak - 200.0);
    vin_top = vin;
    wait_until(peak + 1000.0);
    check(wg == 2'b10 && !valid, "force_write: cell 1 still armed after its peak, nothing queued");
    check(cells.hold1 - vin_top <= MATCH_V && vin_top - cells.hold1 <= MATCH_V,
          $sformatf("force_write: cell 1 holds %.4f V, truth %.4f V", cells.hold1, vin_top));
    first = vin_top;
    force_read = 1'b1;
    wait (os != 2'b00);
    #(SAMPLE_NS);
    check(os == 2'b10 && addr && wg == 2'b00 && !valid, "force_read: cell 1 read out, addr 1");
    check(pdd_out - first <= MATCH_V && first - pdd_out <= MATCH_V,
          $sformatf("force_read: cell 1 shows %.4f V, truth %.4f V", pdd_out, first));
    force_write = 1'b0;
    #1000;
    check(os == 2'b10 && pdd_out - first <= MATCH_V && first - pdd_out <= MATCH_V,
          "force_read alone keeps cell 1 read out");
    force_read = 1'b0;
    #2000;
    check(os == 2'b00 && !valid, "test mode left: cells empty, FIFO clear");
    check_armed("test mode left");

    tsel = 1'b0;
    force_read = 1'b1;
    wait (os != 2'b00);
    #(SAMPLE_NS);
    check(os == 2'b01 && !addr && wg == 2'b00, "force_read from empty: cell 0 read out, addr 0");
    check(pdd_out - VTH <= MATCH_V && VTH - pdd_out <= MATCH_V,
          $sformatf("force_read from empty: cell 0 shows %.4f V, vth %.4f V", pdd_out, VTH));
    force_read = 1'b0;
    #2000;

    // normal operation after test mode
    armed_within(3000.0, "after test mode");
    peak = $realtime + 2000.0;
    source.add_pulse(peak, 0.9);
    note_capture(peak, "after test mode 1.1 V");
    wait_until(peak + 1000.0);
    drain("after test mode");

    check(fnd_rises == captures && unannounced == 0,
          $sformatf("one pk_fnd pulse before each capture (%0d pulses, %0d captures, %0d without)",
                    fnd_rises, captures, unannounced));

    $display("%0d passed, %0d failed", passed + recovery.passed, failed + recovery.failed);
    $finish_and_return(failed + recovery.failed != 0);
  end

endmodule
