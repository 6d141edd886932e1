// Directed testbench of pdd_ctrl for Icarus

`timescale 1ns / 100ps

module pdd_ctrl_tb;

  localparam int PERIOD  = 20;
  localparam int REFRESH = 4096;

  // switch codes {wi, wg, rs, os}
  localparam logic [3:0] EMPTY     = 4'b1010;
  localparam logic [3:0] SWITCHING = 4'b1000;
  localparam logic [3:0] ARMED     = 4'b1100;
  localparam logic [3:0] REFRESHED = 4'b1110;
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
  int         bad_unknown = 0, bad_double = 0, bad_gate = 0, bad_select = 0, bad_order = 0, bad_settle = 0, bad_reset = 0;
  logic [3:0] last_code [2] = '{EMPTY, EMPTY};
  int         empty_run [2] = '{0, 0};
  int         pk_fnd_rises = 0;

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

  // event of n clocks of pk low, leaving the helper just after pk rises
  task automatic pk_event(input int c, input int n);
    set_pk(c, 1'b0);
    repeat (n) @(posedge clk);
    #7;
    pk[c] = 1'b1;
  endtask

  task automatic power_on();
    monitor_on = 1'b0;
    rst_n = 1'b0;
    {read, reset, tsel, force_write, force_read} = '0;
    pk = 2'b00;
    clocks(3);
    #4;
    rst_n = 1'b1;
    clocks(3);
    monitor_on = 1'b1;
  endtask

  vth_recovery_check recovery (.vth_clocks(dut.VTH_CLOCKS), .clk, .rs, .wg);

  // invariants, sampled after every rising edge

  always @(posedge pk_fnd) pk_fnd_rises++;

  always @(posedge clk) begin
    #1;
    if (monitor_on) begin
      if (^{wi, wg, rs, os, pk_fnd, addr, valid} === 1'bx) bad_unknown++;
      if (wg == 2'b11) bad_double++;
      if (os == 2'b11) bad_select++;
      for (int c = 0; c < 2; c++) begin
        logic [3:0] now;
        now = code(c);
        if (wg[c] && !wi[c]) bad_gate++;
        if (os[c] && (wi[c] || wg[c] || rs[c])) bad_select++;
        if (now[2] && !last_code[c][2] && last_code[c] != SWITCHING) bad_order++;
        if (!now[3] && last_code[c][3] && last_code[c][2]) bad_order++;
        if (last_code[c] == EMPTY && now == SWITCHING && !test_window && empty_run[c] < 8) bad_settle++;
        // a reset waits while the other cell's C_H follows vth
        if (now == RELEASING && !last_code[c][1] && !last_code[c][3] && !test_window
            && (last_code[1 - c] == EMPTY || last_code[1 - c] == SWITCHING)) bad_reset++;
      end
    end
    for (int c = 0; c < 2; c++) begin
      empty_run[c] = rst_n && code(c) == EMPTY ? empty_run[c] + 1 : 0;
      last_code[c] = rst_n ? code(c) : EMPTY;
    end

  end

  // A hung wait must still end the run with a failure.
  initial begin
    #10ms;
    failed++;
    $display("FAIL at %0t: testbench timed out", $realtime);
    $display("%0d passed, %0d failed", passed + recovery.passed, failed + recovery.failed);
    $finish_and_return(1);
  end

  // tests
  initial begin
    int         taken, rises, count, first, second;
    int         refresh_at [$];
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

    // idle with the input above vth, and handshakes with nothing to read
    clocks(30);
    check(code(0) == EMPTY && code(1) == EMPTY, "no arm while pk is low");
    pulse_read();
    pulse_reset();
    check(os == 2'b00 && !addr && !valid, "read and reset with an empty FIFO do nothing");

    // arming
    set_pk(0, 1'b1);
    wait_code(0, SWITCHING, 10, taken);
    check(code(0) == SWITCHING && taken <= 5, "cell 0 arms a few clocks after pk rises");
    clocks(1);
    check(code(0) == ARMED, "arming lasts one clock");
    check(code(1) == EMPTY, "cell 1 stays empty");

    // glitch of two samples
    rises = pk_fnd_rises;
    set_pk(0, 1'b0);
    #(2 * PERIOD);
    pk[0] = 1'b1;
    clocks(10);
    check(code(0) == ARMED && pk_fnd_rises == rises, "short pk low is a glitch");

    // second cell waits while the first is armed
    set_pk(1, 1'b1);
    clocks(20);
    check(code(1) == EMPTY, "cell 1 not armed while cell 0 is armed");
    set_pk(1, 1'b0);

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
    check(code(0) == SWITCHING, "gate switch opens when the event is taken");
    clocks(1);
    check(code(0) == HELD && valid, "held one clock later and valid");
    check(pk_fnd_rises == rises + 1, "one pk_fnd pulse");

    // arm needs two high samples
    @(posedge clk);
    #5;
    pk[1] = 1'b1;
    #(PERIOD);
    pk[1] = 1'b0;
    clocks(15);
    check(code(1) == EMPTY, "one high sample does not arm");
    set_pk(1, 1'b1);
    expect_code(1, ARMED, 10, "cell 1 arms after cell 0 is held");

    // peak on cell 1, both full
    pk_event(1, 10);
    expect_code(1, HELD, 5, "cell 1 held");
    check(code(0) == HELD && valid, "both cells held");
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

    // release
    @(posedge clk);
    #3;
    reset = 1'b1;
    wait_code(0, RELEASING, 6, taken);
    count = 0;
    while (code(0) == RELEASING && count < 20) begin
      clocks(1);
      count++;
    end
    check(count >= 4 && count <= 5, $sformatf("cell 0 releases for four clocks (%0d)", count));
    check(code(0) == EMPTY, "cell 0 empty after release");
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
    wait_code(0, SWITCHING, 5, taken);
    check(code(1) == RELEASING, "released cell waits until the event is taken");
    clocks(2);
    check(code(1) == EMPTY, "released cell empty once the event is taken");
    reset = 1'b0;
    expect_code(0, HELD, 3, "cell 0 held");

    // refresh on a quiet armed cell
    expect_code(1, ARMED, 20, "cell 1 armed for the refresh test");
    refresh_at.delete();
    ok = 1'b1;
    for (int i = 1; i <= 2 * REFRESH + 50; i++) begin
      clocks(1);
      if (code(1) == REFRESHED) refresh_at.push_back(i);
      else ok &= code(1) == ARMED;
    end
    check(refresh_at.size() == 2, $sformatf("two refresh pulses in 8242 clocks (%0d)", refresh_at.size()));
    if (refresh_at.size() == 2) begin
      first  = refresh_at[0];
      second = refresh_at[1];
      check(second - first == REFRESH, $sformatf("refresh every 4096 clocks (%0d)", second - first));
      check(first >= REFRESH - 8 && first <= REFRESH, $sformatf("first refresh 4096 clocks after arming (%0d)", first));
    end
    check(ok, "cell 1 armed between refresh pulses");

    // no refresh during an event
    set_pk(1, 1'b0);
    ok = 1'b1;
    repeat (REFRESH + 100) begin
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
    expect_code(0, EMPTY, 10, "cell 0 released");
    pulse_read();
    check(code(1) == READOUT && addr && !valid, "then cell 1");
    pulse_reset();
    expect_code(1, EMPTY, 10, "cell 1 released");

    // alternation
    pk = 2'b11;
    wait_code(0, ARMED, 20, taken);
    check(code(0) == ARMED && code(1) == EMPTY, "cell 0 takes its turn");
    pk_event(0, 6);
    expect_code(1, ARMED, 20, "cell 1 takes its turn");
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
    repeat (REFRESH + 100) begin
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
    check(seen.size() == 4 && seen[0] == ARMED && seen[1] == SWITCHING && seen[2] == HELD && seen[3] == READOUT,
          "closing, held, then read out");
    check(addr, "addr follows tsel in force_read");
    force_write = 1'b0;
    clocks(10);
    check(code(1) == READOUT && code(0) == EMPTY, "force_read alone holds the read out");

    // leaving test mode, then the turn left by the last normal arm
    pk = 2'b00;
    force_read = 1'b0;
    clocks(4);
    test_window = 1'b0;
    expect_code(1, EMPTY, 12, "cell 1 empty after test mode");
    check(code(0) == EMPTY && !valid, "cell 0 empty and FIFO clear after test mode");
    clocks(12);
    check(code(0) == EMPTY && code(1) == EMPTY, "no arm with pk low after test mode");
    pk = 2'b11;
    wait_code(1, ARMED, 10, taken);
    check(code(1) == ARMED && code(0) == EMPTY, "cell 1 takes its turn after test mode");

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
      pk = 2'b11;
      expect_code(0, ARMED, 20, "cell 0 armed");
      pk_event(0, 6);
      expect_code(1, ARMED, 20, "cell 1 armed");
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

    // Late arm: pk falls just after the arm decision, as when the input rises above vth
    // before wg closes. The pump's short pk low is no peak, and a quiet late arm empties.
    power_on();
    pk = 2'b11;
    wait_code(0, SWITCHING, 20, taken);
    rises = pk_fnd_rises;
    pk[0] = 1'b0;
    clocks(3);
    #6;
    pk[0] = 1'b1;
    clocks(8);
    check(code(0) == ARMED && pk_fnd_rises == rises, "late arm: the pump's pk low is no peak");
    count = 0;
    while (code(0) == ARMED && count < 30) begin
      clocks(1);
      count++;
    end
    check(code(0) == EMPTY && count >= 5 && count <= 10,
          $sformatf("late arm: quiet cell empties 16 clocks after the arm (%0d more)", count));
    expect_code(1, ARMED, 20, "late arm: cell 1 armed next on the baseline");
    check(code(0) == EMPTY && pk_fnd_rises == rises, "late arm: cell 0 empty, no pk_fnd");

    // late arm that the input then overtakes: one peak
    pk_event(1, 10);
    expect_code(1, HELD, 5, "clean arm: peak taken");
    expect_code(0, SWITCHING, 20, "late arm: cell 0 arming");
    rises = pk_fnd_rises;
    pk[0] = 1'b0;
    clocks(3);
    #6;
    pk[0] = 1'b1;
    clocks(2);
    pk_event(0, 10);
    expect_code(0, HELD, 5, "late arm: the following event is taken");
    check(pk_fnd_rises == rises + 1, $sformatf("late arm: one pk_fnd pulse (%0d)", pk_fnd_rises - rises));
    pulse_read();
    pulse_reset();
    pulse_read();
    pulse_reset();

    // Reset of cell 1 while cell 0 is ready to arm. Cell 0's pk rises from one clock before
    // the reset pin to past vth's recovery. Its arm waits for vth, then happens.
    for (int offset = -1; offset <= dut.VTH_CLOCKS + 2; offset++) begin
      power_on();
      pk = 2'b11;
      expect_code(0, ARMED, 20, "arm after a reset: cell 0 armed");
      pk_event(0, 6);
      expect_code(1, ARMED, 20, "arm after a reset: cell 1 armed");
      pk_event(1, 6);
      expect_code(1, HELD, 5, "arm after a reset: cell 1 held");
      pk = 2'b00;
      pulse_read();
      pulse_reset();
      clocks(dut.VTH_CLOCKS + 8);
      pulse_read();
      check(code(0) == EMPTY && code(1) == READOUT,
            $sformatf("reset %0d clocks before pk: cell 0 empty, cell 1 read out", offset));
      @(posedge clk);
      #5;
      fork
        begin
          if (offset < 0) #(-offset * PERIOD);
          reset = 1'b1;
        end
        begin
          if (offset > 0) #(offset * PERIOD);
          pk[0] = 1'b1;
        end
      join
      wait_code(0, SWITCHING, dut.VTH_CLOCKS + 8, taken);
      check(code(0) == SWITCHING && code(1) != READOUT,
            $sformatf("reset %0d clocks before pk: cell 1 released, cell 0 arms", offset));
      clocks(8);
      reset = 1'b0;
    end

    // force_write with the other cell held: test mode resets that cell first, and the
    // chosen cell arms once vth has recovered
    power_on();
    pk = 2'b01;
    expect_code(0, ARMED, 20, "force_write over a held cell: cell 0 armed");
    pk_event(0, 6);
    expect_code(0, HELD, 5, "force_write over a held cell: cell 0 held");
    clocks(dut.VTH_CLOCKS + 8);
    check(code(1) == EMPTY, "force_write over a held cell: cell 1 empty");
    test_window = 1'b1;
    @(posedge clk);
    #3;
    tsel = 1'b1;
    force_write = 1'b1;
    expect_code(1, SWITCHING, dut.VTH_CLOCKS + 12, "force_write over a held cell: cell 1 arms");
    check(code(0) == RELEASING || code(0) == EMPTY, "force_write over a held cell: cell 0 released");
    force_write = 1'b0;
    clocks(4);
    test_window = 1'b0;

    // force_read on an empty cell with the other cell held, which test mode resets
    power_on();
    pk = 2'b01;
    expect_code(0, ARMED, 20, "force_read over a held cell: cell 0 armed");
    pk_event(0, 6);
    expect_code(0, HELD, 5, "force_read over a held cell: cell 0 held");
    clocks(dut.VTH_CLOCKS + 8);
    test_window = 1'b1;
    @(posedge clk);
    #3;
    tsel = 1'b1;
    force_read = 1'b1;
    expect_code(1, READOUT, dut.VTH_CLOCKS + 12, "force_read over a held cell: cell 1 read out");
    force_read = 1'b0;
    clocks(4);
    test_window = 1'b0;

    // refresh of the armed cell due 4 clocks after the other cell's reset
    power_on();
    pk = 2'b11;
    expect_code(0, ARMED, 20, "refresh after a reset: cell 0 armed");
    pk_event(0, 6);
    expect_code(1, ARMED, 20, "refresh after a reset: cell 1 armed");
    pulse_read();
    check(code(0) == READOUT, "refresh after a reset: cell 0 read out");
    wait_code(1, REFRESHED, REFRESH + 20, taken);
    check(code(1) == REFRESHED, "refresh after a reset: first refresh of cell 1");
    clocks(REFRESH - 8);
    @(posedge clk);
    #5;
    reset = 1'b1;
    count = 0;
    for (int i = 0; i < 2 * dut.VTH_CLOCKS + 8; i++) begin
      clocks(1);
      if (i == 8) reset = 1'b0;
      if (code(1) == REFRESHED) count++;
    end
    check(code(0) == EMPTY, "refresh after a reset: cell 0 released");
    check(count == 1 && code(1) == ARMED, $sformatf("refresh after a reset: one refresh of cell 1 (%0d)", count));

    // force_write holds a capture past the refresh interval, since the refresh counts only
    // outside test mode
    power_on();
    test_window = 1'b1;
    pk = 2'b11;
    tsel = 1'b0;
    force_write = 1'b1;
    expect_code(0, ARMED, 30, "forced capture: force_write arms cell 0");
    rises = pk_fnd_rises;
    pk_event(0, 6);
    clocks(3);
    check(code(0) == ARMED && pk_fnd_rises == rises + 1, "forced capture: peak on cell 0");
    count = 0;
    repeat (REFRESH + 100) begin
      clocks(1);
      if (rs !== 2'b10 || code(0) != ARMED) count++;
    end
    check(count == 0, $sformatf("forced capture: no rs pulse in 4196 clocks after the peak (%0d)", count));
    force_read = 1'b1;
    expect_code(0, READOUT, 10, "forced capture: cell 0 read out");
    force_write = 1'b0;
    force_read = 1'b0;
    clocks(4);
    test_window = 1'b0;

    // reset of a read-out cell while the other cell is still to arm
    power_on();
    pk = 2'b01;
    expect_code(0, ARMED, 20, "reset before an arm: cell 0 armed");
    pk_event(0, 6);
    expect_code(0, HELD, 5, "reset before an arm: cell 0 held");
    pulse_read();
    check(code(0) == READOUT && code(1) == EMPTY, "reset before an arm: cell 0 read out, cell 1 empty");
    pulse_reset();
    ok = 1'b1;
    repeat (30) begin
      clocks(1);
      ok &= code(0) == HELD && code(1) == EMPTY;
    end
    check(ok, "reset before an arm: cell 0 keeps its cap while cell 1 waits for the input");
    set_pk(1, 1'b1);
    wait_code(1, SWITCHING, 5, taken);
    check(code(1) == SWITCHING && code(0) == HELD, "reset before an arm: cell 1 arms first");
    wait_code(0, RELEASING, 5, taken);
    check(code(0) == RELEASING && code(1) == ARMED, "reset before an arm: cell 0 released once cell 1 is armed");
    expect_code(0, EMPTY, 10, "reset before an arm: cell 0 empty");
    pulse_read();
    check(code(0) == EMPTY && code(1) == ARMED, "reset before an arm: nothing left to read");

    // invariants
    check(bad_unknown == 0, $sformatf("no unknown output (%0d)", bad_unknown));
    check(bad_double == 0, $sformatf("never two cells armed (%0d)", bad_double));
    check(bad_gate == 0, $sformatf("wg only with wi (%0d)", bad_gate));
    check(bad_select == 0, $sformatf("os only in READ, one cell at a time (%0d)", bad_select));
    check(bad_order == 0, $sformatf("wg closes after rs, opens before wi (%0d)", bad_order));
    check(bad_settle == 0, $sformatf("eight empty clocks before an arm (%0d)", bad_settle));
    check(bad_reset == 0, $sformatf("no reset while the other cell is still to arm (%0d)", bad_reset));

    $display("%0d passed, %0d failed", passed + recovery.passed, failed + recovery.failed);
    $finish_and_return(failed + recovery.failed != 0);
  end

endmodule
