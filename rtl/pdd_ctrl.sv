// Controller of the two-cell peak detector and derandomizer. It arms one empty
// cell at a time once the input sits below that cell's hold capacitor, and takes
// a rising comparator output after at least three synchronised clocks low as the
// peak, counting only samples taken after the gate switch closed. The addresses of
// full cells wait in a two-deep FIFO for the DAQ's read and reset handshakes, and
// the test pins take over the cell chosen by tsel. A reset dumps the held charge
// into vth, so a read-out cell waits for its reset while the other cell is still to
// arm, and no cell leaves vth within vth's settling time after any reset.

module pdd_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       read,
    input  logic       reset,
    input  logic       tsel,
    input  logic       force_write,
    input  logic       force_read,
    input  logic [1:0] pk,
    output logic [1:0] wi,
    output logic [1:0] wg,
    output logic [1:0] rs,
    output logic [1:0] os,
    output logic       pk_fnd,
    output logic       addr,
    output logic       valid
);

  localparam int SETTLE_CLOCKS  = 8;
  localparam int QUALIFY_CLOCKS = 3;
  localparam int RELEASE_CLOCKS = 4;
  localparam int REFRESH_CLOCKS = 4096;
  localparam int EARLY_CLOCKS   = 2;
  localparam int STUCK_CLOCKS   = 16;
  localparam int VTH_CLOCKS     = 5;

  localparam logic [2:0]  SETTLE_LAST  = 3'(SETTLE_CLOCKS - 1);
  localparam logic [1:0]  QUALIFIED    = 2'(QUALIFY_CLOCKS);
  localparam logic [1:0]  RELEASE_LAST = 2'(RELEASE_CLOCKS - 1);
  localparam logic [11:0] REFRESH_LAST = 12'(REFRESH_CLOCKS - 1);
  localparam logic [1:0]  EARLY_DONE   = 2'(EARLY_CLOCKS);
  localparam logic [11:0] STUCK_LAST   = 12'(STUCK_CLOCKS - 1);
  localparam logic [3:0]  VTH_LAST     = 4'(VTH_CLOCKS - 1);

  typedef enum logic [2:0] {
    EMPTY,
    ARMING,
    ARMED,
    CLOSING,
    HELD,
    READOUT,
    WAITING,
    RELEASING
  } cell_state_t;

  // reset release
  logic [1:0] reset_pipe;
  logic       arst_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_pipe <= '0;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign arst_n = reset_pipe[1];

  // input synchronisers
  logic [6:0] sync_meta, sync_out;
  logic [1:0] pk_sync;
  logic       read_sync, reset_sync, tsel_sync, write_sync, force_sync;

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      sync_meta <= '0;
      sync_out  <= '0;
    end else begin
      sync_meta <= {pk, force_read, force_write, tsel, reset, read};
      sync_out  <= sync_meta;
    end

  assign {pk_sync, force_sync, write_sync, tsel_sync, reset_sync, read_sync} = sync_out;

  // edges and test mode
  // Moving from force_write to force_read can show both pins low for one clock
  // behind the synchronisers, so test mode ends only after two low samples.
  // Otherwise that clock would pass for an exit and the held cap would be lost.
  logic read_last, reset_last, test_last, test_mode_last;
  logic read_edge, reset_edge, test_mode, test_exit, normal;

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      read_last      <= 1'b0;
      reset_last     <= 1'b0;
      test_last      <= 1'b0;
      test_mode_last <= 1'b0;
    end else begin
      read_last      <= read_sync;
      reset_last     <= reset_sync;
      test_last      <= write_sync | force_sync;
      test_mode_last <= test_mode;
    end

  assign read_edge  = read_sync & ~read_last;
  assign reset_edge = reset_sync & ~reset_last;
  assign test_mode  = write_sync | force_sync | test_last;
  assign test_exit  = test_mode_last & ~test_mode;
  assign normal     = ~test_mode & ~test_mode_last;

  // shared cell status
  logic [1:0] writing, reading, closing, in_event, ready, arm, qualified;
  logic [1:0] cap_held, reset_rose, unarmed, release_start;
  logic       turn, arm_turn, arm_other;
  logic       pop, push, push_addr;
  logic [1:0] fifo_count;
  logic       fifo_head, fifo_tail;

  // vth recovery
  // A reset dumps the held charge into vth through its source impedance, and an empty
  // cell's C_H follows vth. A cell that lowered rs then would keep the raised level,
  // so rs falls only VTH_CLOCKS after the last rising rs, counting the reset that a
  // read-out cell is about to take on this clock.
  logic [3:0] vth_count;
  logic       vth_quiet, reset_coming;

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n)              vth_count <= '0;
    else if (reset_rose != 0) vth_count <= '0;
    else if (vth_count != VTH_LAST) vth_count <= vth_count + 4'd1;

  assign reset_coming = release_start != '0;
  assign vth_quiet    = vth_count == VTH_LAST && reset_rose == '0 && !reset_coming;

  // arming order
  assign arm_turn  = normal && vth_quiet && writing == '0 && ready[turn];
  assign arm_other = normal && vth_quiet && writing == '0 && !ready[turn] && ready[!turn];
  assign arm       = turn ? {arm_turn, arm_other} : {arm_other, arm_turn};

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n)     turn <= 1'b0;
    else if (arm[0]) turn <= 1'b1;
    else if (arm[1]) turn <= 1'b0;

  // cells
  for (genvar c = 0; c < 2; c++) begin : cells
    localparam logic ID = 1'(c);

    cell_state_t state, state_next;
    logic [2:0]  settle_count, settle_next;
    logic [1:0]  low_count, low_next;
    logic [1:0]  release_count, release_next;
    logic [11:0] refresh_count, refresh_next;
    logic [1:0]  early_count, early_next;
    logic        early, late_arm, late_reg, stuck;
    logic        pk_now, pk_last, selected, arm_this, popped, release_done, peak, quiet, stay, refresh;
    logic        qualified_reg, input_switch, gate_switch, cap_reset, output_select, rose_reg;
    logic        cap_reset_next, release_held, release_now;

    assign pk_now       = pk_sync[c];
    assign selected     = tsel_sync == ID;
    assign arm_this     = arm[c];
    assign popped       = pop && fifo_head == ID;
    assign release_done = release_count == RELEASE_LAST && !in_event[1 - c];
    assign peak         = state == ARMED && pk_now && qualified[c];
    assign quiet        = pk_now && pk_last && low_count == 0;
    assign stay         = state_next == state;
    assign release_held = unarmed[1 - c];

    // Late arm
    // The synchronised pk of ARMING and of the first two ARMED clocks was sampled
    // before wg closed. If it is low there, the input had risen above vth and wg
    // closed on an OTA output at its low rail, so M1 pumped C_H above the input.
    // Those samples do not count towards the qualification, so the short pk low of
    // the pump is not taken as a peak. A late arm that sees no qualified event and
    // then stays quiet for STUCK_CLOCKS returns to empty, since its C_H may sit
    // above a small pulse until the next refresh.
    assign early    = state == ARMED && early_count != EARLY_DONE;
    assign late_arm = (state == ARMING || early) && !pk_now;
    assign stuck    = state == ARMED && late_reg && !early && quiet && refresh_count >= STUCK_LAST;

    assign writing[c]  = state == ARMING || state == ARMED || state == CLOSING;
    assign reading[c]  = state == READOUT;
    assign unarmed[c]  = state == EMPTY || state == ARMING;
    assign release_now = normal && !release_held
                         && ((state == READOUT && reset_edge) || state == WAITING);
    assign release_start[c] = release_now;
    assign closing[c]  = state == CLOSING;
    assign in_event[c] = state == ARMED && (!pk_now || low_count != 0);
    assign ready[c]    = state == EMPTY && settle_count == SETTLE_LAST && pk_now && pk_last;

    assign qualified[c] = qualified_reg;
    assign cap_held[c]  = !cap_reset;
    assign reset_rose[c] = rose_reg;
    assign wi[c]        = input_switch;
    assign wg[c]        = gate_switch;
    assign rs[c]        = cap_reset;
    assign os[c]        = output_select;

    assign cap_reset_next = state_next == EMPTY || state_next == RELEASING || refresh;

    // sequence
    always_comb begin
      state_next = state;
      if (test_mode && selected) begin
        case (state)
          EMPTY:
            if (vth_quiet && cap_held == '0) begin
              if (force_sync) state_next = CLOSING;
              else if (write_sync && settle_count == SETTLE_LAST) state_next = ARMING;
            end
          ARMING:
            if (force_sync) state_next = CLOSING;
            else state_next = ARMED;
          ARMED:
            if (force_sync) state_next = CLOSING;
          CLOSING:
            state_next = HELD;
          HELD:
            if (force_sync) state_next = READOUT;
            else if (write_sync) state_next = RELEASING;
          READOUT:
            if (!force_sync && write_sync) state_next = RELEASING;
          WAITING:
            state_next = RELEASING;
          RELEASING:
            if (release_done) state_next = EMPTY;
          default:
            state_next = EMPTY;
        endcase
      end else if (test_mode || test_exit) begin
        case (state)
          ARMING, ARMED, CLOSING: state_next = EMPTY;
          HELD, READOUT, WAITING: state_next = RELEASING;
          RELEASING:              if (release_done) state_next = EMPTY;
          default:                state_next = EMPTY;
        endcase
      end else begin
        case (state)
          EMPTY:     if (arm_this) state_next = ARMING;
          ARMING:    state_next = ARMED;
          ARMED:     if (peak) state_next = CLOSING;
                     else if (stuck) state_next = EMPTY;
          CLOSING:   state_next = HELD;
          HELD:      if (popped) state_next = READOUT;
          // The reset of a full cell kicks vth while the other cell's C_H still follows
          // it, so the reset waits until that cell has left vth.
          READOUT:   if (release_now) state_next = RELEASING;
                     else if (reset_edge) state_next = WAITING;
          WAITING:   if (release_now) state_next = RELEASING;
          RELEASING: if (release_done) state_next = EMPTY;
          default:   state_next = EMPTY;
        endcase
      end
    end

    // counters
    always_comb begin
      settle_next  = '0;
      release_next = '0;
      low_next     = '0;
      refresh_next = '0;
      early_next   = '0;
      refresh      = 1'b0;

      if (stay && state == EMPTY)
        settle_next = settle_count == SETTLE_LAST ? settle_count : settle_count + 3'd1;

      if (stay && state == RELEASING)
        release_next = release_count == RELEASE_LAST ? release_count : release_count + 2'd1;

      if (stay && state == ARMED)
        early_next = early_count == EARLY_DONE ? early_count : early_count + 2'd1;

      if (stay && state == ARMED && !early && !pk_now)
        low_next = low_count == QUALIFIED ? low_count : low_count + 2'd1;

      // A refresh due during an event or within vth recovery waits at the last count.
      if (stay && state == ARMED && normal) begin
        refresh = refresh_count == REFRESH_LAST && quiet && vth_quiet;
        if (refresh)                            refresh_next = '0;
        else if (refresh_count == REFRESH_LAST) refresh_next = refresh_count;
        else                                    refresh_next = refresh_count + 12'd1;
      end
    end

    always_ff @(posedge clk or negedge arst_n)
      if (!arst_n) begin
        state         <= EMPTY;
        pk_last       <= 1'b0;
        settle_count  <= '0;
        low_count     <= '0;
        release_count <= '0;
        refresh_count <= '0;
        early_count   <= '0;
        late_reg      <= 1'b0;
        qualified_reg <= 1'b0;
        rose_reg      <= 1'b0;
        input_switch  <= 1'b1;
        gate_switch   <= 1'b0;
        cap_reset     <= 1'b1;
        output_select <= 1'b0;
      end else begin
        state         <= state_next;
        pk_last       <= pk_now;
        settle_count  <= settle_next;
        low_count     <= low_next;
        release_count <= release_next;
        refresh_count <= refresh_next;
        early_count   <= early_next;
        if (state_next != ARMED)        late_reg <= 1'b0;
        else if (late_arm)              late_reg <= 1'b1;
        else if (low_next == QUALIFIED) late_reg <= 1'b0;
        qualified_reg <= low_next == QUALIFIED;
        input_switch  <= state_next == EMPTY || state_next == ARMING || state_next == ARMED
                         || state_next == CLOSING;
        gate_switch   <= state_next == ARMED;
        cap_reset     <= cap_reset_next;
        rose_reg      <= cap_reset_next && !cap_reset;
        output_select <= state_next == READOUT;
      end
  end

  // address FIFO
  // Only one cell is ever closing, and a cell's address is queued at most once,
  // so the count never passes two.
  logic [1:0] fifo_count_next;
  logic       fifo_head_next, fifo_tail_next, addr_next;

  assign pop       = normal && read_edge && fifo_count != 0 && reading == '0;
  assign push      = normal && closing != '0;
  assign push_addr = closing[1];

  always_comb begin
    fifo_count_next = fifo_count;
    fifo_head_next  = fifo_head;
    fifo_tail_next  = fifo_tail;
    addr_next       = addr;

    if (!normal) begin
      fifo_count_next = '0;
    end else begin
      if (pop) begin
        addr_next       = fifo_head;
        fifo_head_next  = fifo_tail;
        fifo_count_next = fifo_count_next - 2'd1;
      end
      if (push) begin
        if (fifo_count_next == 0) fifo_head_next = push_addr;
        else                      fifo_tail_next = push_addr;
        fifo_count_next = fifo_count_next + 2'd1;
      end
    end

    if (test_mode && force_sync) addr_next = tsel_sync;
  end

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      fifo_count <= '0;
      fifo_head  <= 1'b0;
      fifo_tail  <= 1'b0;
      addr       <= 1'b0;
      valid      <= 1'b0;
    end else begin
      fifo_count <= fifo_count_next;
      fifo_head  <= fifo_head_next;
      fifo_tail  <= fifo_tail_next;
      addr       <= addr_next;
      valid      <= fifo_count_next != 0;
    end

  // The comparator edge reaches pk_fnd through gates only, so its delay from
  // the true peak stays constant.
  assign pk_fnd = |(pk & qualified);

endmodule
