// Directed testbench of pdd_ctrl for Icarus

`timescale 1ns / 100ps

module pdd_ctrl_tb;

  localparam int PERIOD = 20;

  // switch codes {wi, wg, rs, os}
  localparam logic [3:0] EMPTY     = 4'b1010;
  localparam logic [3:0] TRACK     = 4'b1110;
  localparam logic [3:0] ARMED     = 4'b1100;
  localparam logic [3:0] CLOSING   = 4'b1000;
  localparam logic [3:0] HELD      = 4'b0000;
  localparam logic [3:0] READOUT   = 4'b0001;
  localparam logic [3:0] RELEASING = 4'b0010;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       read = 1'b0;
  logic       reset = 1'b0;
  logic       tsel = 1'b0;
  logic       force_write = 1'b0;
  logic       force_read = 1'b0;
  logic [1:0] pk = 2'b00;
  logic [1:0] wi, wg, rs, os;
  logic       pk_fnd, addr, valid;

  pdd_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // bookkeeping
  int         passed = 0;
  int         failed = 0;
  bit         monitor_on = 1'b0;
  bit         test_window = 1'b0;
  int         bad_unknown = 0, bad_double = 0, bad_gate = 0, bad_select = 0, bad_order = 0;
  int         bad_settle = 0, bad_reset = 0, bad_track = 0, bad_rs = 0, bad_fnd = 0, bad_input = 0;
  logic [3:0] last_code [2] = '{EMPTY, EMPTY};
  logic [1:0] last_aside = '0;
  int         empty_run [2] = '{0, 0};
  int         track_run [2] = '{0, 0};
  int         release_run [2] = '{0, 0};
  int         walks [2] = '{0, 0};
  int         pk_fnd_rises = 0;
  int         closings = 0;
  int         normal_rises = 0;
  int         fnd_at = -100;
  int         cycle = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0t: %s", $realtime, what);
    end
  endtask

  function automatic logic [3:0] code(input int c);
    return {wi[c], wg[c], rs[c], os[c]};
  endfunction

  // Every helper returns 1 ns after a rising edge, where outputs are stable.
  task automatic clocks(input int n);
    repeat (n) @(posedge clk);
    #1;
  endtask

  task automatic wait_code(input int c, input logic [3:0] want, input int limit, output int taken);
    taken = 0;
    while (code(c) !== want && taken < limit) begin
      clocks(1);
      taken++;
    end
  endtask

  // a release: rs closes on a cell that was read out or held
  task automatic wait_reset_switch(input int c, input int limit, output int taken);
    taken = 0;
    while (!rs[c] && taken < limit) begin
      clocks(1);
      taken++;
    end
  endtask

  task automatic expect_code(input int c, input logic [3:0] want, input int limit, input string what);
    int taken;
    wait_code(c, want, limit, taken);
    check(code(c) === want, what);
  endtask

  // pk edge a few ns after a rising clock edge, away from the sampling instant
  task automatic set_pk(input int c, input logic level);
    @(posedge clk);
    #7;
    pk[c] = level;
  endtask

  task automatic pulse_read();
    @(posedge clk);
    #5;
    read = 1'b1;
    clocks(8);
    read = 1'b0;
    clocks(4);
  endtask

  task automatic pulse_reset();
    @(posedge clk);
    #5;
    reset = 1'b1;
    clocks(8);
    reset = 1'b0;
    clocks(4);
  endtask

  // armed, and past the handoff's early samples and pump window
  task automatic expect_armed(input int c, input int limit, input string what);
    expect_code(c, ARMED, limit, what);
    clocks(dut.EARLY_CLOCKS + dut.PUMP_CLOCKS);
  endtask

  // event of n samples of pk low, leaving the helper just after pk rises
  task automatic pk_event(input int c, input int n);
    set_pk(c, 1'b0);
    repeat (n) @(posedge clk);
    #7;
    pk[c] = 1'b1;
  endtask

  // Arm on a tail: pk is low from cell c's next TRACK, or with before_handoff only for the
  // last sample before rs opens, and stays low for samples clocks after the handoff. An arm
  // from EMPTY is on a tail only if pk has been low there for a while, which the caller
  // sets. Gives the cycles of the track's start and of the handoff, -1 for what did not come.
  task automatic tail_arm(input int c, input int samples, input bit before_handoff, input int limit,
                          output int track_at, output int handoff);
    int taken;
    track_at = -1;
    handoff = -1;
    wait_code(c, TRACK, limit, taken);
    if (code(c) != TRACK) return;
    track_at = cycle;
    if (before_handoff) begin
      #6;
      pk[c] = 1'b1;
      repeat (dut.TRACK_CLOCKS - 1) @(posedge clk);
      #7;
    end else begin
      #6;
    end
    pk[c] = 1'b0;
    wait_code(c, ARMED, 4 * dut.VTH_CLOCKS + 8, taken);
    if (code(c) != ARMED) return;
    handoff = cycle;
    repeat (samples) @(posedge clk);
    #6;
    pk[c] = 1'b1;
  endtask

  // From the clock before a handoff, pk of cell c low for length samples after it: already
  // low since the track, or falling lead clocks before the handoff (a negative lead: after it).
  task automatic low_after_handoff(input int c, input bit from_track, input int lead, input int length);
    if (from_track) begin
      repeat (length + 1) @(posedge clk);
    end else begin
      if (lead <= 0) repeat (1 - lead) @(posedge clk);
      #6;
      pk[c] = 1'b0;
      repeat (length + (lead > 0 ? lead : 0)) @(posedge clk);
    end
    #7;
    pk[c] = 1'b1;
  endtask

  // cycle of cell c's next TRACK, -1 if none within limit clocks
  task automatic next_track(input int c, input int limit, output int at);
    int taken;
    wait_code(c, TRACK, limit, taken);
    at = code(c) == TRACK ? cycle : -1;
  endtask

  // clocks from a parked cell's handoff to its timed walk: the walk's wait, the end of the
  // handoff's window, or the second high sample after a pump that tail_arm ends, whichever
  // comes last
  function automatic int walk_due(input int wait_clocks, input int limit, input int pump);
    int due;
    due = wait_clocks;
    if (dut.EARLY_CLOCKS + limit + 1 > due) due = dut.EARLY_CLOCKS + limit + 1;
    if (pump + 4 > due) due = pump + 4;
    return due;
  endfunction

  // both cells full, cell 0 read out
  task automatic fill_both_read_0(input string name);
    power_on();
    expect_armed(0, 20, {name, ": cell 0 armed"});
    pk_event(0, 6);
    expect_armed(1, 20, {name, ": cell 1 armed"});
    pk_event(1, 6);
    expect_code(1, HELD, 5, {name, ": cell 1 held"});
    pulse_read();
  endtask

  // both cells full, cell 0 read out and released, cell 1 read out and waiting for its reset
  task automatic release_0_read_1(input string name);
    int taken;
    fill_both_read_0(name);
    @(posedge clk);
    #5;
    reset = 1'b1;
    wait_reset_switch(0, 6, taken);
    reset = 1'b0;
    read = 1'b1;
    wait_code(1, READOUT, 6, taken);
    check(code(1) == READOUT, {name, ": cell 1 read out"});
    read = 1'b0;
  endtask

  // window of a walk's handoff after a pump of pump samples: as long as any other
  function automatic int walk_limit(input int pump);
    return dut.PUMP_CLOCKS;
  endfunction

  task automatic power_on();
    monitor_on = 1'b0;
    rst_n = 1'b0;
    {read, reset, tsel, force_write, force_read} = '0;
    pk = 2'b11;
    clocks(3);
    #4;
    rst_n = 1'b1;
    clocks(3);
    monitor_on = 1'b1;
  endtask

  // cell c captured: closing then held, with one more pk_fnd pulse
  task automatic expect_capture(input int c, input int rises, input string what);
    expect_code(c, HELD, 2 * dut.PUMP_CLOCKS + 8, {what, ": held"});
    check(valid && pk_fnd_rises == rises + 1, $sformatf("%s: one pk_fnd pulse (%0d)", what, pk_fnd_rises - rises));
  endtask

  // Cell 0 takes a pulse that cell 1, empty, sees too, and cell 1's pk stays low on its
  // tail until tail_arm raises it.
  task automatic hold_cell_0(input string name);
    power_on();
    expect_armed(0, 20, {name, ": cell 0 armed"});
    pk[1] = 1'b0;
    pk_event(0, 6);
    expect_code(0, HELD, 5, {name, ": cell 0 held"});
  endtask

  // Cell 1 arms on a tail and makes its timed walks, each with the longest pump that is no
  // event. Gives the cycle of the last handoff.
  task automatic park_past_walks(input string name, output int handoff);
    int walk_at, second, pump, limit, due;
    pump = 2;
    limit = dut.PUMP_CLOCKS;
    tail_arm(1, pump, 1'b0, 5, walk_at, handoff);
    for (int walk = 0; walk < dut.TIMED_WALKS; walk++) begin
      due = walk_due(dut.WALK_CLOCKS << walk, limit, pump);
      limit = walk_limit(pump);
      pump = limit + dut.QUALIFY_CLOCKS - 1;
      tail_arm(1, pump, 1'b0, due + 4, walk_at, second);
      check(walk_at >= 0 && walk_at - handoff == due,
            $sformatf("%s: walk %0d, %0d clocks after the handoff (%0d)", name, walk + 1, due, walk_at - handoff));
      check(second >= 0, $sformatf("%s: walk %0d hands off", name, walk + 1));
      handoff = second;
    end
    clocks(dut.QUALIFY_CLOCKS + 4);
    check(code(1) == ARMED, {name, ": parked after the timed walks"});
  endtask

  vth_recovery_check recovery (.vth_clocks(dut.VTH_CLOCKS), .clk, .rs, .wg);

  // invariants, sampled after every rising edge

  always @(posedge clk) cycle++;

  always @(posedge pk_fnd) begin
    pk_fnd_rises++;
    if (monitor_on && !test_window) begin
      normal_rises++;
      fnd_at = cycle;
    end
  end

  always @(posedge clk) begin
    #1;
    if (monitor_on) begin
      if (^{wi, wg, rs, os, pk_fnd, addr, valid} === 1'bx) bad_unknown++;
      // a second cell writes only beside a parked one
      if (wg == 2'b11 && !dut.cells[0].parked_reg && !dut.cells[1].parked_reg) bad_double++;
      if (os == 2'b11) bad_select++;
      for (int c = 0; c < 2; c++) begin
        logic [3:0] now;
        now = code(c);
        if (wg[c] && !wi[c]) bad_gate++;
        if (os[c] && (wi[c] || wg[c] || rs[c])) bad_select++;
        // an arm beside a writing cell only when that cell stood aside on the arm's clock
        if (last_code[c] == EMPTY && now == TRACK && !test_window && last_code[1 - c][2]
            && !last_aside[1 - c]) bad_double++;
        // wg closes only under rs, and opens before wi
        if (now[2] && !last_code[c][2] && !(last_code[c] == EMPTY && now == TRACK)) bad_order++;
        if (!now[3] && last_code[c][3] && last_code[c][2]) bad_order++;
        if (!test_window && !now[1] && last_code[c][1] && !(last_code[c] == TRACK && now == ARMED)) bad_rs++;
        if (last_code[c] == EMPTY && now == TRACK && !test_window && empty_run[c] < dut.RECOVER_CLOCKS)
          bad_settle++;
        if (last_code[c] == TRACK && now != TRACK && now != EMPTY && track_run[c] < dut.TRACK_CLOCKS)
          bad_track++;
        // A release closes wi with rs only while the other cell neither writes nor arms, and
        // otherwise keeps it open for RELEASE_CLOCKS at least.
        if (!test_window && now[3] && now[1] && !now[2]
            && ((!last_code[c][1] && !last_code[c][2])
                || (last_code[c] == RELEASING && release_run[c] < dut.RELEASE_CLOCKS))
            && (last_code[1 - c] == TRACK || last_code[1 - c] == ARMED || last_code[1 - c] == CLOSING
                || code(1 - c) == TRACK))
          bad_input++;
        // a reset waits while the other cell is empty or tracking
        if (now[1] && !last_code[c][1] && !last_code[c][2] && !test_window
            && (last_code[1 - c] == EMPTY || last_code[1 - c] == TRACK)) bad_reset++;
        // one pk_fnd pulse for each capture, shortly before it
        if (now == CLOSING && last_code[c][2] && !test_window) begin
          closings++;
          if (cycle - fnd_at > 4) bad_fnd++;
        end
      end
    end
    for (int c = 0; c < 2; c++) begin
      if (code(c) == TRACK && last_code[c] == ARMED) walks[c]++;
      empty_run[c] = rst_n && code(c) == EMPTY ? empty_run[c] + 1 : 0;
      track_run[c] = rst_n && code(c) == TRACK ? track_run[c] + 1 : 0;
      release_run[c] = rst_n && code(c) == RELEASING ? release_run[c] + 1 : 0;
      last_code[c] = rst_n ? code(c) : EMPTY;
      last_aside[c] = rst_n && dut.aside[c];
    end
  end

  // A hung wait must still end the run with a failure.
  initial begin
    #20ms;
    failed++;
    $display("FAIL at %0t: testbench timed out", $realtime);
    $display("%0d passed, %0d failed", passed + recovery.passed, failed + recovery.failed);
    $finish_and_return(1);
  end

  // tests
  initial begin
    int         taken, rises, count, first, second, handoff, walk_at, due, pump, crossings, walked;
    int         refresh_at [$];
    int         handoff_at [$];
    logic [3:0] seen [$];
    time        t_rise, t_fall;
    bit         ok;

    $timeformat(-9, 1, " ns", 0);

    // reset with unknown inputs
    {read, reset, tsel, force_write, force_read} = 'x;
    pk = 'x;
    #(4 * PERIOD + 3);
    check(^{wi, wg, rs, os, pk_fnd, addr, valid} !== 1'bx, "every output known in reset");
    check(code(0) == EMPTY && code(1) == EMPTY, "both cells empty in reset");
    check(!valid && !pk_fnd && !addr, "valid, pk_fnd and addr low in reset");
    power_on();
    check(^{wi, wg, rs, os, pk_fnd, addr, valid} !== 1'bx, "every output known after reset");

    // arming on the baseline: cell 0 tracks, then rs opens under wg
    wait_code(0, TRACK, 20, taken);
    check(code(0) == TRACK && code(1) == EMPTY, "cell 0 tracks once settled");
    count = 0;
    while (code(0) == TRACK && count < 20) begin
      clocks(1);
      count++;
    end
    check(code(0) == ARMED && count == dut.TRACK_CLOCKS,
          $sformatf("track lasts %0d clocks on a quiet vth (%0d)", dut.TRACK_CLOCKS, count));
    check(code(1) == EMPTY, "cell 1 stays empty");

    // handshakes with nothing to read
    clocks(30);
    pulse_read();
    pulse_reset();
    check(os == 2'b00 && !addr && !valid && code(0) == ARMED, "read and reset with an empty FIFO do nothing");

    // glitch of two samples
    rises = pk_fnd_rises;
    set_pk(0, 1'b0);
    #(2 * PERIOD);
    pk[0] = 1'b1;
    clocks(10);
    check(code(0) == ARMED && pk_fnd_rises == rises, "short pk low is a glitch");

    // second cell waits while the first is armed, whatever its input
    ok = 1'b1;
    set_pk(1, 1'b0);
    repeat (20) begin
      clocks(1);
      ok &= code(1) == EMPTY;
    end
    set_pk(1, 1'b1);
    repeat (20) begin
      clocks(1);
      ok &= code(1) == EMPTY;
    end
    check(ok, "cell 1 not armed while cell 0 is armed");

    // peak on cell 0
    rises = pk_fnd_rises;
    set_pk(0, 1'b0);
    clocks(10);
    check(!pk_fnd && code(0) == ARMED, "no pk_fnd during the rise");
    @(posedge clk);
    #7;
    pk[0] = 1'b1;
    t_rise = $time;
    #0.5;
    check(pk_fnd === 1'b1, "pk_fnd follows pk without a clock");
    fork
      @(negedge pk_fnd);
      #(5 * PERIOD);
    join_any
    disable fork;
    t_fall = $time;
    check(t_fall - t_rise > 2 * PERIOD && t_fall - t_rise <= 3 * PERIOD, "pk_fnd falls two to three clocks later");
    #1;
    check(code(0) == CLOSING, "gate switch opens when the event is taken");
    clocks(1);
    check(code(0) == HELD && valid, "held one clock later and valid");
    check(pk_fnd_rises == rises + 1, "one pk_fnd pulse");

    // the other cell arms as soon as no cell writes
    wait_code(1, TRACK, 5, taken);
    check(code(1) == TRACK && taken <= 1, $sformatf("cell 1 tracks once cell 0 is held (%0d)", taken));
    expect_code(1, ARMED, dut.TRACK_CLOCKS + 1, "cell 1 armed");

    // three low samples after the pump window are a peak on a clean arm
    clocks(dut.EARLY_CLOCKS + dut.PUMP_CLOCKS);
    check(code(1) == ARMED, "a clean arm stays armed through its window");
    rises = pk_fnd_rises;
    pk_event(1, dut.QUALIFY_CLOCKS);
    expect_capture(1, rises, "three low samples");
    check(code(0) == HELD && valid, "both cells held");

    // pulse with both cells full
    rises = pk_fnd_rises;
    set_pk(0, 1'b0);
    set_pk(1, 1'b0);
    clocks(10);
    pk = 2'b11;
    clocks(10);
    check(code(0) == HELD && code(1) == HELD && pk_fnd_rises == rises, "pulse with both cells full is lost");

    // read the oldest
    @(posedge clk);
    #3;
    read = 1'b1;
    wait_code(0, READOUT, 6, taken);
    check(code(0) == READOUT && code(1) == HELD && !addr && valid, "read selects cell 0");
    clocks(8);
    read = 1'b0;
    clocks(4);
    pulse_read();
    check(code(0) == READOUT && code(1) == HELD && !addr, "read while a cell is read out does nothing");

    // release beside a held cell: wi closes with rs, and with pk high the cell arms on its
    // first empty clock
    @(posedge clk);
    #3;
    reset = 1'b1;
    wait_reset_switch(0, 6, taken);
    first = cycle;
    check(code(0) == EMPTY && dut.cells[0].state.name() == "RELEASING",
          "a release beside a held cell closes wi with rs");
    next_track(0, 20, walk_at);
    check(walk_at - first == dut.RELEASE_CLOCKS + 1,
          $sformatf("cell 0 arms %0d clocks after its release (%0d)", dut.RELEASE_CLOCKS + 1, walk_at - first));
    reset = 1'b0;
    expect_code(0, ARMED, 20, "cell 0 armed again");

    // release held back by an event on the other cell
    pulse_read();
    check(code(1) == READOUT && addr && !valid, "read selects cell 1");
    set_pk(0, 1'b0);
    clocks(6);
    @(posedge clk);
    #3;
    reset = 1'b1;
    expect_code(1, RELEASING, 6, "cell 1 releasing");
    ok = 1'b1;
    repeat (20) begin
      clocks(1);
      ok &= code(1) == RELEASING;
    end
    check(ok, "released cell keeps wi low during the event");
    pk[0] = 1'b1;
    wait_code(0, CLOSING, 5, taken);
    check(code(1) == RELEASING, "released cell waits until the event is taken");
    clocks(2);
    check(code(1) == EMPTY, "released cell empty once the event is taken");
    reset = 1'b0;
    expect_code(0, HELD, 3, "cell 0 held");

    // refresh of a quiet armed cell: rs closes under wg and opens after vth's recovery
    expect_code(1, ARMED, 20, "cell 1 armed for the refresh test");
    refresh_at.delete();
    handoff_at.delete();
    handoff_at.push_back(cycle);
    ok = 1'b1;
    count = 0;
    for (int i = 1; i <= 2 * dut.REFRESH_CLOCKS + 50; i++) begin
      clocks(1);
      if (code(1) == TRACK && count == 0) refresh_at.push_back(cycle);
      if (code(1) == ARMED && refresh_at.size() > handoff_at.size() - 1) handoff_at.push_back(cycle);
      count = code(1) == TRACK;
      ok &= code(1) == ARMED || code(1) == TRACK;
    end
    check(refresh_at.size() == 2, $sformatf("two refreshes in %0d clocks (%0d)", 2 * dut.REFRESH_CLOCKS + 50,
                                            refresh_at.size()));
    if (refresh_at.size() == 2 && handoff_at.size() == 3) begin
      first  = refresh_at[0] - handoff_at[0];
      second = refresh_at[1] - handoff_at[1];
      check(first >= dut.REFRESH_CLOCKS - 8 && first <= dut.REFRESH_CLOCKS,
            $sformatf("first refresh %0d clocks after arming (%0d)", dut.REFRESH_CLOCKS, first));
      check(second == dut.REFRESH_CLOCKS,
            $sformatf("refresh %0d clocks after the last handoff (%0d)", dut.REFRESH_CLOCKS, second));
      check(handoff_at[1] - refresh_at[0] > dut.VTH_CLOCKS,
            $sformatf("refresh tracks past vth's recovery (%0d clocks)", handoff_at[1] - refresh_at[0]));
    end
    check(ok, "cell 1 keeps wg closed through its refreshes");

    // no refresh during an event
    set_pk(1, 1'b0);
    ok = 1'b1;
    repeat (dut.REFRESH_CLOCKS + 100) begin
      clocks(1);
      ok &= code(1) == ARMED;
    end
    check(ok, "no refresh while pk is low");
    pk[1] = 1'b1;
    expect_code(1, HELD, 5, "long event taken as a peak");

    // reads in order of arrival
    pulse_read();
    check(code(0) == READOUT && !addr && valid, "oldest first");
    pulse_reset();
    check(code(0) == EMPTY || code(0) == TRACK || code(0) == ARMED, "cell 0 released and arming");
    pulse_read();
    check(code(1) == READOUT && addr && !valid, "then cell 1");
    pulse_reset();
    expect_code(1, EMPTY, 10, "cell 1 released");

    // alternation
    wait_code(0, ARMED, 20, taken);
    check(code(0) == ARMED && code(1) == EMPTY, "cell 0 takes its turn");
    clocks(dut.EARLY_CLOCKS + dut.PUMP_CLOCKS);
    pk_event(0, 6);
    expect_armed(1, 20, "cell 1 takes its turn");
    pk_event(1, 6);
    expect_code(1, HELD, 5, "cell 1 held");
    pulse_read();
    pulse_reset();
    expect_code(0, ARMED, 30, "cell 0 armed again");
    check(code(1) == HELD && valid, "cell 1 still queued");

    // force_write on cell 1
    test_window = 1'b1;
    @(posedge clk);
    #3;
    tsel = 1'b1;
    force_write = 1'b1;
    expect_code(1, ARMED, 30, "force_write arms cell 1");
    check(code(0) == EMPTY && !valid, "other cell empty and FIFO clear in test mode");
    ok = 1'b1;
    repeat (dut.REFRESH_CLOCKS + 100) begin
      clocks(1);
      ok &= code(1) == ARMED && code(0) == EMPTY;
    end
    check(ok, "force_write holds the cell armed with no refresh, other cell stays empty");
    rises = pk_fnd_rises;
    pk_event(1, 6);
    #0.5;
    check(pk_fnd === 1'b1, "pk_fnd in force_write");
    clocks(10);
    check(code(1) == ARMED && pk_fnd_rises == rises + 1 && !pk_fnd, "force_write stays armed after a peak");

    // force_write to force_read keeps the cap
    @(posedge clk);
    #3;
    force_read = 1'b1;
    seen.delete();
    seen.push_back(code(1));
    repeat (10) begin
      clocks(1);
      if (code(1) != seen[$]) seen.push_back(code(1));
    end
    check(seen.size() == 4 && seen[0] == ARMED && seen[1] == CLOSING && seen[2] == HELD && seen[3] == READOUT,
          "closing, held, then read out");
    check(addr, "addr follows tsel in force_read");
    force_write = 1'b0;
    clocks(10);
    check(code(1) == READOUT && code(0) == EMPTY, "force_read alone holds the read out");

    // leaving test mode: cell 0 has settled and arms while cell 1 still releases
    force_read = 1'b0;
    clocks(4);
    test_window = 1'b0;
    wait_code(0, TRACK, 12, taken);
    check(code(0) == TRACK && code(1) == RELEASING && !valid,
          "cell 0 arms after test mode while cell 1 releases, FIFO clear");
    expect_code(1, EMPTY, 12, "cell 1 empty after test mode");

    // Both cells fill, cell 1 first. A short force_write releases both on one clock, so
    // both settle together and the turn picks cell 1.
    expect_armed(0, 10, "turn: cell 0 armed");
    pk_event(0, 6);
    expect_code(0, HELD, 5, "turn: cell 0 held");
    expect_armed(1, 20, "turn: cell 1 armed");
    pk_event(1, 6);
    expect_code(1, HELD, 5, "turn: cell 1 held");
    pulse_read();
    pulse_reset();
    expect_armed(0, 30, "turn: cell 0 armed again");
    pk_event(0, 6);
    expect_code(0, HELD, 5, "turn: both cells held, cell 1 first");
    test_window = 1'b1;
    @(posedge clk);
    #3;
    force_write = 1'b1;
    @(posedge clk);
    #3;
    force_write = 1'b0;
    clocks(4);
    test_window = 1'b0;
    check(code(0) == RELEASING && code(1) == RELEASING && !valid, "turn: both cells released together");
    wait_code(1, TRACK, 20, taken);
    check(code(1) == TRACK && code(0) == EMPTY, "turn: cell 1 takes its turn after both settle");
    expect_code(1, ARMED, 10, "turn: cell 1 armed");

    // one clock of both pins low between force_write and force_read
    test_window = 1'b1;
    tsel = 1'b0;
    force_write = 1'b1;
    expect_code(0, ARMED, 30, "force_write arms cell 0");
    @(posedge clk);
    #(PERIOD - 3);
    force_write = 1'b0;
    #6;
    force_read = 1'b1;
    ok = 1'b1;
    count = 0;
    while (code(0) != READOUT && count < 10) begin
      clocks(1);
      ok &= !rs[0];
      count++;
    end
    check(ok && code(0) == READOUT, "pin skew keeps the cap");
    force_read = 1'b0;
    clocks(4);
    test_window = 1'b0;
    expect_code(0, EMPTY, 12, "cell 0 empty after test mode");

    // force_read from empty, both pins high
    test_window = 1'b1;
    clocks(2);
    force_write = 1'b1;
    force_read = 1'b1;
    expect_code(0, READOUT, 12, "force_read wins");
    check(code(1) == EMPTY && !addr, "cell 0 read out, cell 1 empty");
    force_write = 1'b0;
    force_read = 1'b0;
    clocks(4);
    test_window = 1'b0;
    clocks(20);

    // asynchronous reset
    rst_n = 1'b0;
    #1;
    check(code(0) == EMPTY && code(1) == EMPTY && !valid && !pk_fnd, "rst_n clears at once");
    monitor_on = 1'b0;
    clocks(2);
    #4;
    rst_n = 1'b1;
    clocks(3);
    monitor_on = 1'b1;

    // read edge against the push of the second cell
    for (int delay = 0; delay <= 140; delay += 10) begin
      power_on();
      expect_armed(0, 20, "cell 0 armed");
      pk_event(0, 6);
      expect_armed(1, 20, "cell 1 armed");
      set_pk(1, 1'b0);
      repeat (8) @(posedge clk);
      #5;
      fork
        begin
          pk[1] = 1'b1;
        end
        begin
          #(delay);
          read = 1'b1;
        end
      join
      clocks(12);
      check(code(0) == READOUT && code(1) == HELD && !addr && valid,
            $sformatf("read %0d ns after the last pk rise: cell 0 out, cell 1 queued", delay));
      read = 1'b0;
      pulse_reset();
      pulse_read();
      check(code(1) == READOUT && addr && !valid, $sformatf("read %0d ns after the last pk rise: cell 1 next", delay));
      pulse_reset();
    end

    // A cell armed on a falling tail sees pk low at its handoff while C_H catches up with
    // the input. A low run that outlasts the window by the qualifying samples is a peak, a
    // shorter one is the pump and parks the cell. pk falls at the track's start or only for
    // the last sample before it.
    for (int late_sample = 0; late_sample <= 1; late_sample++)
      for (int samples = 0; samples <= dut.PUMP_CLOCKS + dut.QUALIFY_CLOCKS; samples++) begin
        string name;
        name = $sformatf("tail arm, pk low %0s and %0d samples after", late_sample ? "before the handoff"
                                                                                  : "from the track", samples);
        hold_cell_0(name);
        rises = pk_fnd_rises;
        count = closings;
        tail_arm(1, samples, late_sample, 5, walk_at, handoff);
        check(handoff >= 0, {name, ": cell 1 arms at once"});
        if (samples < dut.PUMP_CLOCKS + dut.QUALIFY_CLOCKS) begin
          due = walk_due(dut.WALK_CLOCKS, dut.PUMP_CLOCKS, samples);
          next_track(1, due + 8, walk_at);
          check(pk_fnd_rises == rises && closings == count, {name, ": no pk_fnd, no capture"});
          check(walk_at - handoff == due, $sformatf("%s: parked, walks %0d clocks after the handoff (%0d)",
                                                    name, due, walk_at - handoff));
          expect_code(1, ARMED, 4 * dut.VTH_CLOCKS, {name, ": walk handoff below vth"});
          next_track(1, 8 * dut.WALK_CLOCKS, walk_at);
          check(walk_at < 0 && code(1) == ARMED, {name, ": unparked, no further walk"});
          rises = pk_fnd_rises;
          pk_event(1, dut.QUALIFY_CLOCKS);
          expect_capture(1, rises, {name, ", next pulse"});
        end else begin
          expect_capture(1, rises, name);
        end
        check(code(0) == HELD, {name, ": cell 0 still held"});
      end

    // Once a tail arm's pump has ended, C_H stands above the input, so a low run that starts
    // later in the window is the input rising again: three low samples are a peak, and two
    // are a glitch that leaves the cell parked.
    for (int pump = 1; pump <= 3; pump++)
      for (int gap = 1; gap <= 2; gap++)
        for (int length = dut.QUALIFY_CLOCKS - 1; length <= dut.QUALIFY_CLOCKS; length++) begin
          string name;
          name = $sformatf("rise after a pump of %0d, %0d high, %0d low", pump, gap, length);
          hold_cell_0(name);
          rises = pk_fnd_rises;
          count = closings;
          tail_arm(1, pump, 1'b0, 5, walk_at, handoff);
          repeat (gap) @(posedge clk);
          pk_event(1, length);
          check(cycle - handoff < dut.EARLY_CLOCKS + dut.PUMP_CLOCKS, {name, ": within the window"});
          if (length >= dut.QUALIFY_CLOCKS) begin
            expect_capture(1, rises, name);
          end else begin
            clocks(dut.QUALIFY_CLOCKS + 4);
            check(pk_fnd_rises == rises && closings == count && code(1) != HELD, {name, ": no capture"});
          end
        end

    // A cell standing aside and the cell armed beside it both see a pulse that rises through
    // both hold capacitors. Exactly one captures it: on a tie the cell standing aside
    // yields, and otherwise the first to qualify closes and the other drops its event and
    // stays parked. lead is how many clocks cell 1's pk rises before cell 0's.
    for (int lead = -2; lead <= 2; lead++) begin
      string name;
      name = $sformatf("two cells writing, cell 1's pk rising %0d clocks ahead", lead);
      hold_cell_0(name);
      park_past_walks(name, handoff);
      pk[0] = 1'b1;
      pulse_read();
      pulse_reset();
      wait_code(0, ARMED, 4 * dut.VTH_CLOCKS, taken);
      check(code(0) == ARMED && code(1) == ARMED, {name, ": both armed"});
      rises = pk_fnd_rises;
      count = closings;
      @(posedge clk);
      #7;
      pk = 2'b00;
      repeat (2 * dut.QUALIFY_CLOCKS - (lead < 0 ? lead : 0)) @(posedge clk);
      #7;
      if (lead >= 0) pk[1] = 1'b1;
      else pk[0] = 1'b1;
      repeat (lead < 0 ? -lead : lead) @(posedge clk);
      #7;
      pk = 2'b11;
      clocks(dut.QUALIFY_CLOCKS + 4);
      check(closings == count + 1 && pk_fnd_rises == rises + 1,
            $sformatf("%s: one capture (%0d), one pk_fnd pulse (%0d)", name, closings - count, pk_fnd_rises - rises));
      if (lead > 0) check(code(1) == HELD && code(0) != HELD, {name, ": cell 1 takes it"});
      else check(code(0) == HELD && code(1) != HELD, {name, ": cell 0 takes it"});
    end

    // On an arm from rest a low run is a pulse rising through vth: three low samples are a
    // peak wherever they start, even one that a tail arm would take for its pump, and a
    // shorter run that starts within the window parks the cell, as a pump does.
    for (int start = 0; start <= dut.PUMP_CLOCKS; start++)
      for (int length = dut.QUALIFY_CLOCKS - 1; length <= dut.PUMP_CLOCKS + dut.QUALIFY_CLOCKS - 1;
           length += dut.PUMP_CLOCKS) begin
        string name;
        name = $sformatf("arm from rest, %0d low samples from window sample %0d", length, start);
        power_on();
        next_track(0, 20, walk_at);
        handoff = walk_at + dut.TRACK_CLOCKS;
        // pk reaches the state machine three clocks after set_pk is called
        while (cycle < handoff + dut.EARLY_CLOCKS + start - 3) clocks(1);
        rises = pk_fnd_rises;
        count = closings;
        pk_event(0, length);
        check(cycle > handoff, {name, ": pk falls after the handoff"});
        if (length >= dut.QUALIFY_CLOCKS) begin
          expect_capture(0, rises, name);
        end else begin
          next_track(0, 4 * dut.WALK_CLOCKS, walk_at);
          check(pk_fnd_rises == rises && closings == count, {name, ": no pk_fnd, no capture"});
          check((walk_at >= 0) == (start < dut.PUMP_CLOCKS),
                $sformatf("%s: %0s", name, start < dut.PUMP_CLOCKS ? "parked, the cell walks" : "a glitch, no walk"));
        end
      end

    // An arm counts as from rest when its pk was high on two samples at most RISING_CLOCKS
    // samples before it left EMPTY, so the input had only just risen through vth. Cell 1's
    // pk falls a sweep of clocks around cell 0's capture and stays low through cell 1's
    // handoff and window, one sample short of what a tail arm needs.
    first = 0;
    second = 0;
    for (int lead = -3; lead <= dut.RISING_CLOCKS + 3; lead++) begin
      string name;
      int    fall_at, track_at;
      bit    from_rest;
      name = $sformatf("pk falls %0d clocks before the other cell's capture", lead);
      power_on();
      expect_armed(0, 20, {name, ": cell 0 armed"});
      rises = pk_fnd_rises;
      count = closings;
      set_pk(0, 1'b0);
      clocks(6);
      if (lead >= 0) begin
        set_pk(1, 1'b0);
        fall_at = cycle;
        repeat (lead) @(posedge clk);
        #7;
        pk[0] = 1'b1;
      end else begin
        set_pk(0, 1'b1);
        repeat (-lead) @(posedge clk);
        #7;
        pk[1] = 1'b0;
        fall_at = cycle;
      end
      wait_code(1, TRACK, 20, taken);
      track_at = cycle;
      from_rest = track_at - fall_at <= dut.RISING_CLOCKS + 2;
      if (from_rest) first++;
      else second++;
      wait_code(1, ARMED, 4 * dut.VTH_CLOCKS, taken);
      repeat (dut.PUMP_CLOCKS + dut.QUALIFY_CLOCKS - 1) @(posedge clk);
      #7;
      pk[1] = 1'b1;
      expect_code(0, HELD, 4, {name, ": cell 0 held"});
      if (from_rest) begin
        expect_capture(1, rises + 1, $sformatf("%s: arm %0d clocks after pk fell, from rest", name,
                                                track_at - fall_at));
      end else begin
        clocks(2 * dut.QUALIFY_CLOCKS + 4);
        check(code(1) == ARMED && pk_fnd_rises == rises + 1 && closings == count + 1,
              $sformatf("%s: arm %0d clocks after pk fell, on a tail, parked", name, track_at - fall_at));
      end
    end
    check(first > 0 && second > 0, $sformatf("arms from rest (%0d) and on a tail (%0d)", first, second));

    // A parked cell walks C_H down on time, WALK_CLOCKS after its handoff and then twice that,
    // never before its window ends. A walk's window is PUMP_CLOCKS like any other, and the
    // longest pump that is no event follows each walk. After
    // the timed walks only the refresh comes, and its handoff below vth unparks the cell.
    hold_cell_0("timed walks");
    rises = pk_fnd_rises;
    count = closings;
    park_past_walks("timed walks", handoff);
    next_track(1, dut.REFRESH_CLOCKS + 8, walk_at);
    check(walk_at - handoff == dut.REFRESH_CLOCKS,
          $sformatf("timed walks: then only the refresh, %0d clocks after the handoff (%0d)",
                    dut.REFRESH_CLOCKS, walk_at - handoff));
    expect_code(1, ARMED, 4 * dut.VTH_CLOCKS, "timed walks: refresh handoff below vth");
    check(pk_fnd_rises == rises && closings == count, "timed walks: no pk_fnd, no capture");
    pulse_read();
    pulse_reset();
    expect_code(0, EMPTY, 10, "timed walks: cell 0 released");
    next_track(1, dut.SETTLE_CLOCKS + 4 * dut.WALK_CLOCKS, walk_at);
    check(walk_at < 0 && code(0) == EMPTY, "timed walks: the refresh unparked cell 1, no walk on cell 0's sight");

    // Past its timed walks a parked cell stands aside: when the other cell is read out and
    // released, that cell arms beside it RECOVER_CLOCKS after emptying, whatever its input,
    // and hands off after its track with no wait for vth. The parked cell stays armed until
    // the new arm is past its window and quiet, then stands down to EMPTY with no capture.
    // On a tail the new arm pumps and parks in turn before the old one stands down. The
    // cell that stood down arms after the next capture.
    for (int tail = 0; tail <= 1; tail++) begin
      string name;
      int    track_at;
      name = tail ? "stand-down on a tail" : "stand-down";
      hold_cell_0(name);
      rises = pk_fnd_rises;
      count = closings;
      park_past_walks(name, handoff);
      walked = walks[1];
      pk[0] = !tail;
      pulse_read();
      @(posedge clk);
      #5;
      reset = 1'b1;
      wait_code(0, EMPTY, 4 * dut.RELEASE_CLOCKS, taken);
      reset = 1'b0;
      first = cycle;
      check(code(0) == EMPTY && code(1) == ARMED, {name, ": cell 0 released"});
      wait_code(0, TRACK, dut.SETTLE_CLOCKS, taken);
      track_at = cycle;
      check(code(0) == TRACK && code(1) == ARMED && track_at - first == dut.RECOVER_CLOCKS,
            $sformatf("%s: cell 0 arms beside cell 1 %0d clocks after emptying (%0d)", name,
                      dut.RECOVER_CLOCKS, track_at - first));
      if (tail) begin
        tail_arm(0, 3, 1'b0, 0, walk_at, second);
      end else begin
        wait_code(0, ARMED, 4 * dut.VTH_CLOCKS, taken);
        second = cycle;
      end
      check(code(0) == ARMED && (tail || second - track_at == dut.TRACK_CLOCKS),
            $sformatf("%s: cell 0 hands off after %0d clocks (%0d)", name, dut.TRACK_CLOCKS, second - track_at));
      wait_code(1, EMPTY, dut.EARLY_CLOCKS + dut.PUMP_CLOCKS + 4, taken);
      check(code(1) == EMPTY && cycle - second == dut.EARLY_CLOCKS + dut.PUMP_CLOCKS + 1,
            $sformatf("%s: cell 1 stands down once cell 0's window has closed (%0d)", name, cycle - second));
      check(walks[1] == walked, {name, ": no walk"});
      clocks(2);
      check(pk_fnd_rises == rises && closings == count && code(1) == EMPTY
            && (code(0) == ARMED || code(0) == TRACK),
            {name, ": no pk_fnd, no capture"});
      // on the tail the next pulse may meet a walk of the newly parked cell 0
      if (tail) pk_event(0, dut.VTH_CLOCKS + dut.TRACK_CLOCKS + dut.EARLY_CLOCKS + dut.PUMP_CLOCKS
                             + dut.QUALIFY_CLOCKS + 6);
      else pk_event(0, dut.QUALIFY_CLOCKS);
      expect_capture(0, rises, {name, ", next pulse"});
      expect_code(1, ARMED, dut.TRACK_CLOCKS + 2 * dut.VTH_CLOCKS, {name, ": cell 1 arms"});
    end

    // a walk's pump that outlasts its window by the qualifying samples is an event, after a
    // short and a long pump
    for (int last = 2; last <= dut.PUMP_CLOCKS; last += dut.PUMP_CLOCKS - 2) begin
      string name;
      int    limit;
      name = $sformatf("walk after a pump of %0d", last);
      hold_cell_0(name);
      rises = pk_fnd_rises;
      tail_arm(1, last, 1'b0, 5, walk_at, handoff);
      limit = walk_limit(last);
      pump = limit + dut.QUALIFY_CLOCKS;
      tail_arm(1, pump, 1'b0, walk_due(dut.WALK_CLOCKS, dut.PUMP_CLOCKS, last) + 4, walk_at, second);
      check(walk_at >= 0, {name, ": walk"});
      expect_capture(1, rises, $sformatf("%s: low run of %0d samples", name, pump));
    end

    // pk falls a few clocks before a parked cell's first or second timed walk is due, or
    // just after it, and stays low: one capture whether or not the walk started. The
    // decision at the walk's due edge reads the samples of two and three edges before.
    for (int walk = 0; walk < dut.TIMED_WALKS; walk++)
      for (int lead = 6; lead >= -1; lead--) begin
        string name;
        int    limit;
        name = $sformatf("pk falls %0d clocks before timed walk %0d", lead, walk + 1);
        hold_cell_0(name);
        rises = pk_fnd_rises;
        tail_arm(1, 2, 1'b0, 5, walk_at, handoff);
        limit = dut.PUMP_CLOCKS;
        if (walk == 1) begin
          tail_arm(1, 2, 1'b0, walk_due(dut.WALK_CLOCKS, limit, 2) + 4, walk_at, handoff);
          limit = walk_limit(2);
        end
        due = handoff + walk_due(dut.WALK_CLOCKS << walk, limit, 2);
        while (cycle < due - lead - 2) clocks(1);
        set_pk(1, 1'b0);
        repeat (dut.VTH_CLOCKS + dut.TRACK_CLOCKS + dut.EARLY_CLOCKS + dut.PUMP_CLOCKS + dut.QUALIFY_CLOCKS + 6)
          @(posedge clk);
        #7;
        pk[1] = 1'b1;
        expect_capture(1, rises, name);
        clocks(20);
        check(pk_fnd_rises == rises + 1 && code(0) == HELD && code(1) == HELD, {name, ": captured once"});
      end

    // A 0.3 V pulse rising under a timed walk: pk stays high through the walk's track, as
    // the OTA stays on its high rail near vth, and falls one clock before the handoff, on it
    // or three clocks after it. A low run then qualifies on NEAR_PUMP_CLOCKS plus the
    // qualifying samples after the early ones. With pk low from the track's first clock, as
    // on a tail, it needs the whole window and the qualifying samples. A shorter run is a
    // pump that parks the cell, which walks again after its first timed walk and stands
    // aside after its second.
    for (int walk = 0; walk < dut.TIMED_WALKS; walk++)
      for (int fall = 0; fall < 4; fall++)
        for (int longer = 0; longer <= 1; longer++) begin
          string name;
          int    track_at, lead, length, needed;
          bit    from_track;
          // pk low from the track's first clock, or falling lead clocks before the handoff
          // (a negative lead: after it)
          from_track = fall == 3;
          lead = fall == 0 ? 1 : fall == 1 ? 0 : -3;
          needed = from_track ? dut.PUMP_CLOCKS + dut.QUALIFY_CLOCKS : dut.NEAR_PUMP_CLOCKS + dut.QUALIFY_CLOCKS;
          length = needed - 1 + longer;
          if (from_track)
            name = $sformatf("walk %0d, pk low from its first track clock, %0d samples after the handoff", walk + 1, length);
          else if (lead < 0)
            name = $sformatf("walk %0d, %0d samples low from %0d clocks after the handoff", walk + 1, length, -lead);
          else
            name = $sformatf("walk %0d, %0d samples low from %0d clocks before the handoff", walk + 1, length, lead);
          hold_cell_0(name);
          rises = pk_fnd_rises;
          count = closings;
          tail_arm(1, 2, 1'b0, 5, walk_at, handoff);
          due = walk_due(dut.WALK_CLOCKS, dut.PUMP_CLOCKS, 2);
          if (walk == 1) begin
            tail_arm(1, 2, 1'b0, due + 4, walk_at, handoff);
            due = walk_due(2 * dut.WALK_CLOCKS, walk_limit(2), 2);
          end
          next_track(1, due + 4, track_at);
          check(track_at - handoff == due, $sformatf("%s: walk %0d clocks after the handoff (%0d)", name,
                                                     due, track_at - handoff));
          if (from_track) begin
            #6;
            pk[1] = 1'b0;
          end
          // the clock before the handoff, or as many clocks after it as pk falls
          while (!dut.cells[1].track_done && code(1) == TRACK) clocks(1);
          walked = walks[1];
          low_after_handoff(1, from_track, lead, length);
          if (length >= needed) begin
            expect_capture(1, rises, name);
          end else begin
            next_track(1, dut.EARLY_CLOCKS + dut.PUMP_CLOCKS + 2 * dut.WALK_CLOCKS + 4, walk_at);
            check(pk_fnd_rises == rises && closings == count, {name, ": no pk_fnd, no capture"});
            if (walk == 0)
              check(walk_at >= 0, {name, ": parked, walks again"});
            else
              check(walk_at < 0 && code(1) == ARMED && dut.aside[1] && walks[1] == walked,
                    $sformatf("%s: parked, stands aside (%0d walks)", name, walks[1] - walked));
          end
        end

    // Reset of a read-out cell while the other cell is empty or tracking: the reset waits for
    // the other cell's handoff. The read of cell 1 follows cell 0's release by a sweep of
    // clocks, so the reset edge crosses cell 0's settling, its track and its handoff.
    for (int gap = 0; gap <= dut.SETTLE_CLOCKS + dut.TRACK_CLOCKS + 4; gap += 2) begin
      string name;
      name = $sformatf("reset %0d clocks into the other cell's release", gap);
      release_0_read_1(name);
      clocks(gap);
      @(posedge clk);
      #5;
      reset = 1'b1;
      ok = 1'b1;
      count = 0;
      while (code(1) != RELEASING && count < 40) begin
        clocks(1);
        count++;
        ok &= code(1) != RELEASING || code(0) == ARMED;
      end
      check(ok && code(1) == RELEASING, $sformatf("%s: released once cell 0 has armed (%0d clocks)", name, count));
      check(code(0) == ARMED && count <= dut.SETTLE_CLOCKS + dut.TRACK_CLOCKS + dut.RELEASE_CLOCKS + 8,
            $sformatf("%s: cell 0 armed", name));
      reset = 1'b0;
      expect_code(1, EMPTY, 10, {name, ": cell 1 empty"});
    end

    // The reset of a read-out cell stepped across the other cell's tail arm and first walk:
    // it waits while that cell tracks, and the walk's rs falls only after vth's recovery.
    crossings = 0;
    for (int offset = 0; offset <= walk_due(dut.WALK_CLOCKS, dut.PUMP_CLOCKS, 2) + dut.VTH_CLOCKS + 2; offset++) begin
      string name;
      name = $sformatf("reset %0d clocks after a tail arm", offset);
      release_0_read_1(name);
      walked = walks[0];
      tail_arm(0, 2, 1'b0, 30, walk_at, handoff);
      check(handoff >= 0, {name, ": cell 0 arms on the tail"});
      while (cycle < handoff + offset) clocks(1);
      @(posedge clk);
      #5;
      reset = 1'b1;
      ok = 1'b0;
      count = 0;
      while (code(1) != RELEASING && count < 4 * dut.VTH_CLOCKS + 6) begin
        clocks(1);
        count++;
        ok |= code(1) == HELD;
      end
      check(code(1) == RELEASING, {name, ": cell 1 released"});
      if (ok) crossings++;
      reset = 1'b0;
      while (cycle <= handoff + walk_due(dut.WALK_CLOCKS, dut.PUMP_CLOCKS, 2)) clocks(1);
      check(walks[0] == walked + 1, $sformatf("%s: cell 0 walks once (%0d)", name, walks[0] - walked));
      expect_code(0, ARMED, 4 * dut.VTH_CLOCKS, {name, ": cell 0 armed after its walk"});
      expect_code(1, EMPTY, 10, {name, ": cell 1 empty"});
    end
    check(crossings > 0, $sformatf("%0d resets held back by a walk", crossings));

    // force_write with both cells held: test mode resets both, and the chosen cell arms
    // once vth has recovered
    power_on();
    expect_armed(0, 20, "force_write over held cells: cell 0 armed");
    pk_event(0, 6);
    expect_armed(1, 20, "force_write over held cells: cell 1 armed");
    pk_event(1, 6);
    expect_code(1, HELD, 5, "force_write over held cells: cell 1 held");
    test_window = 1'b1;
    @(posedge clk);
    #3;
    tsel = 1'b1;
    force_write = 1'b1;
    expect_code(1, TRACK, dut.VTH_CLOCKS + dut.SETTLE_CLOCKS + 12, "force_write over held cells: cell 1 arms");
    check(code(0) == RELEASING || code(0) == EMPTY, "force_write over held cells: cell 0 released");
    expect_code(1, ARMED, dut.VTH_CLOCKS + 4, "force_write over held cells: cell 1 armed");
    force_write = 1'b0;
    clocks(4);
    test_window = 1'b0;

    // force_read of the armed cell with the other cell held, which test mode resets
    power_on();
    expect_armed(0, 20, "force_read over a held cell: cell 0 armed");
    pk_event(0, 6);
    expect_code(0, HELD, 5, "force_read over a held cell: cell 0 held");
    expect_code(1, ARMED, 20, "force_read over a held cell: cell 1 armed");
    test_window = 1'b1;
    @(posedge clk);
    #3;
    tsel = 1'b1;
    force_read = 1'b1;
    expect_code(1, READOUT, dut.VTH_CLOCKS + 12, "force_read over a held cell: cell 1 read out");
    check(code(0) == RELEASING || code(0) == EMPTY, "force_read over a held cell: cell 0 released");
    force_read = 1'b0;
    clocks(4);
    test_window = 1'b0;

    // refresh of the armed cell due a few clocks before or after the other cell's reset
    for (int offset = -8; offset <= 4; offset += 2) begin
      string name;
      name = $sformatf("refresh %0d clocks from a reset", offset);
      power_on();
      expect_armed(0, 20, {name, ": cell 0 armed"});
      pk_event(0, 6);
      expect_code(1, ARMED, 20, {name, ": cell 1 armed"});
      handoff = cycle;
      pulse_read();
      check(code(0) == READOUT, {name, ": cell 0 read out"});
      // cell 0's rs rises three clocks after the reset pin
      due = handoff + dut.REFRESH_CLOCKS - 3 + offset;
      while (cycle < due - 8) clocks(1);
      count = 0;
      seen.delete();
      seen.push_back(code(1));
      while (cycle < due + 3 * dut.VTH_CLOCKS + 16) begin
        if (cycle == due) begin
          #4;
          reset = 1'b1;
        end
        clocks(1);
        if (cycle == due + 8) reset = 1'b0;
        if (code(1) == TRACK && seen[$] != TRACK) count++;
        seen.push_back(code(1));
      end
      check(code(0) == EMPTY, {name, ": cell 0 released"});
      check(count == 1 && code(1) == ARMED, $sformatf("%s: one refresh of cell 1 (%0d)", name, count));
    end

    // A release beside a held cell closes wi with rs. With pk high on the samples that reach
    // EMPTY the cell arms on its first empty clock, and a low run from its handoff qualifies
    // on NEAR_PUMP_CLOCKS plus the qualifying samples. With pk low since the release, as on a
    // tail, it arms RECOVER_CLOCKS after emptying and the run needs the whole window. A run
    // one sample shorter is a pump that parks the cell.
    for (int level = 0; level <= 1; level++)
      for (int longer = 0; longer <= 1; longer++) begin
        string name;
        int    track_at, length, needed, delay;
        needed = level ? dut.NEAR_PUMP_CLOCKS + dut.QUALIFY_CLOCKS : dut.PUMP_CLOCKS + dut.QUALIFY_CLOCKS;
        delay = level ? dut.RELEASE_CLOCKS + 1 : dut.RELEASE_CLOCKS + dut.RECOVER_CLOCKS;
        length = needed - 1 + longer;
        name = $sformatf("release beside a held cell, pk %s, %0d samples low after the handoff",
                         level ? "high" : "low", length);
        fill_both_read_0(name);
        check(code(0) == READOUT, {name, ": cell 0 read out"});
        rises = pk_fnd_rises;
        count = closings;
        pk[0] = level;
        @(posedge clk);
        #5;
        reset = 1'b1;
        wait_reset_switch(0, 6, taken);
        first = cycle;
        reset = 1'b0;
        check(code(0) == EMPTY, {name, ": wi closes with rs"});
        next_track(0, 20, track_at);
        check(track_at - first == delay,
              $sformatf("%s: arms %0d clocks after the release (%0d)", name, delay, track_at - first));
        while (!dut.cells[0].track_done && code(0) == TRACK) clocks(1);
        low_after_handoff(0, !level, 0, length);
        if (length >= needed) begin
          expect_capture(0, rises, name);
        end else begin
          next_track(0, dut.EARLY_CLOCKS + dut.PUMP_CLOCKS + dut.WALK_CLOCKS + 4, walk_at);
          check(pk_fnd_rises == rises && closings == count && walk_at >= 0,
                {name, ": no pk_fnd, no capture, parked and walks"});
        end
      end

    // force_write holds a capture past the refresh interval, since the refresh counts only
    // outside test mode
    power_on();
    test_window = 1'b1;
    tsel = 1'b0;
    force_write = 1'b1;
    expect_armed(0, 30, "forced capture: force_write arms cell 0");
    rises = pk_fnd_rises;
    pk_event(0, 6);
    clocks(3);
    check(code(0) == ARMED && pk_fnd_rises == rises + 1, "forced capture: peak on cell 0");
    count = 0;
    repeat (dut.REFRESH_CLOCKS + 100) begin
      clocks(1);
      if (rs !== 2'b10 || code(0) != ARMED) count++;
    end
    check(count == 0, $sformatf("forced capture: no rs pulse in %0d clocks after the peak (%0d)",
                                dut.REFRESH_CLOCKS + 100, count));
    force_read = 1'b1;
    expect_code(0, READOUT, 10, "forced capture: cell 0 read out");
    force_write = 1'b0;
    force_read = 1'b0;
    clocks(4);
    test_window = 1'b0;

    // invariants
    check(bad_unknown == 0, $sformatf("no unknown output (%0d)", bad_unknown));
    check(bad_double == 0, $sformatf("a second cell arms only beside one standing aside, and writes only beside a parked one (%0d)", bad_double));
    check(bad_gate == 0, $sformatf("wg only with wi (%0d)", bad_gate));
    check(bad_select == 0, $sformatf("os only in READ, one cell at a time (%0d)", bad_select));
    check(bad_order == 0, $sformatf("wg closes under rs, opens before wi (%0d)", bad_order));
    check(bad_rs == 0, $sformatf("rs opens only into ARMED outside test mode (%0d)", bad_rs));
    check(bad_settle == 0, $sformatf("RECOVER_CLOCKS empty clocks before an arm (%0d)", bad_settle));
    check(bad_track == 0, $sformatf("every track lasts its clocks (%0d)", bad_track));
    check(bad_reset == 0, $sformatf("no reset while the other cell is still to arm (%0d)", bad_reset));
    check(bad_input == 0, $sformatf("wi closes at a release beside a writing cell only after %0d clocks (%0d)",
                                    dut.RELEASE_CLOCKS, bad_input));
    check(bad_fnd == 0 && normal_rises == closings,
          $sformatf("one pk_fnd pulse before each capture (%0d pulses, %0d captures, %0d late)",
                    normal_rises, closings, bad_fnd));

    $display("%0d passed, %0d failed", passed + recovery.passed, failed + recovery.failed);
    $finish_and_return(failed + recovery.failed != 0);
  end

endmodule
