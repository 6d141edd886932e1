// Controller of the two-cell peak detector and derandomizer. It arms the next empty cell as
// soon as no cell is writing, handing C_H from the reset switch to the WRITE loop, and takes
// a rising comparator output after three low samples as the peak, unless the low run was
// only C_H catching up with the input after that handoff. A cell left above a falling tail
// walks C_H down in place; past its timed walks it stays armed while the other cell arms
// beside it, and stands down once that arm has settled. Full cells'
// addresses wait in a two-deep FIFO for the DAQ's read and reset handshakes, and the test
// pins take over the cell chosen by tsel.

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
  localparam int TRACK_CLOCKS   = 2;
  localparam int EARLY_CLOCKS   = 2;
  localparam int PUMP_CLOCKS    = 8;
  localparam int WALK_CLOCKS    = 8;
  localparam int TIMED_WALKS    = 2;
  localparam int VTH_CLOCKS     = 5;
  localparam int RISING_CLOCKS  = 3;
  localparam int RECOVER_CLOCKS = 4;
  localparam int NEAR_PUMP_CLOCKS = 3;

  // one count per cell times every phase, so each phase fits in its 4 bits
  localparam logic [3:0]  COUNT_LAST   = 4'd15;
  localparam logic [3:0]  SETTLE_LAST  = 4'(SETTLE_CLOCKS - 1);
  localparam logic [3:0]  RELEASE_LAST = 4'(RELEASE_CLOCKS - 1);
  localparam logic [3:0]  TRACK_LAST   = 4'(TRACK_CLOCKS - 1);
  localparam logic [3:0]  EARLY_DONE   = 4'(EARLY_CLOCKS);
  localparam logic [3:0]  WINDOW_END   = 4'(EARLY_CLOCKS + PUMP_CLOCKS);
  localparam logic [3:0]  WALK_FIRST   = 4'(WALK_CLOCKS - 1);
  localparam logic [3:0]  WALK_SECOND  = 4'(2 * WALK_CLOCKS - 1);
  localparam logic [3:0]  QUALIFIED    = 4'(QUALIFY_CLOCKS);
  localparam logic [3:0]  PUMPED       = 4'(PUMP_CLOCKS + QUALIFY_CLOCKS);
  localparam logic [3:0]  NEAR_PUMPED  = 4'(NEAR_PUMP_CLOCKS + QUALIFY_CLOCKS);
  localparam logic [11:0] REFRESH_LAST = 12'(REFRESH_CLOCKS - 1);
  localparam logic [3:0]  VTH_LAST     = 4'(VTH_CLOCKS - 1);
  localparam logic [3:0]  RISING_LAST  = 4'(RISING_CLOCKS);
  localparam logic [3:0]  RECOVER_LAST = 4'(RECOVER_CLOCKS - 1);
  localparam logic [3:0]  SAMPLED_LAST = 4'(RECOVER_CLOCKS);

  typedef enum logic [2:0] {
    EMPTY,
    TRACK,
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
  logic [1:0] cap_held, reset_rose, track_fell, unarmed, release_start;
  logic [1:0] aside, steady, peak_seen, takes;
  logic       turn, arm_turn, arm_other;
  logic       pop, push, push_addr;
  logic [1:0] fifo_count;
  logic       fifo_head, fifo_tail;

  // vth recovery
  // A reset dumps the held charge into vth through its source impedance, and M1's current
  // flows into vth while a cell tracks. A cell that lowered rs while vth still moves
  // would keep the moved level, so rs falls only VTH_CLOCKS after the last rising rs or
  // end of a track, counting the reset that a read-out cell is about to take on this clock.
  logic [3:0] vth_count;
  logic       vth_quiet, reset_coming;

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n)                                   vth_count <= '0;
    else if (reset_rose != 0 || track_fell != 0)   vth_count <= '0;
    else if (vth_count != VTH_LAST)                vth_count <= vth_count + 4'd1;

  assign reset_coming = release_start != '0;
  assign vth_quiet    = vth_count == VTH_LAST && reset_rose == '0 && track_fell == '0 && !reset_coming;

  // arming order
  // An empty cell arms whatever the input, RECOVER_CLOCKS after it empties, once no cell
  // writes other than one parked past its timed walks, which stands aside.
  assign arm_turn  = normal && (writing & ~aside) == '0 && ready[turn];
  assign arm_other = normal && (writing & ~aside) == '0 && !ready[turn] && ready[!turn];
  assign arm       = turn ? {arm_turn, arm_other} : {arm_other, arm_turn};

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n)     turn <= 1'b0;
    else if (arm[0]) turn <= 1'b1;
    else if (arm[1]) turn <= 1'b0;

  // cells
  for (genvar c = 0; c < 2; c++) begin : cells
    localparam logic ID = 1'(c);

    cell_state_t state, state_next;
    logic [3:0]  count, count_next, low_count, low_next;
    logic [11:0] refresh_count, refresh_next;
    logic [1:0]  walk_level, level_next;
    logic        early, in_window, track_done, walk_due, walk, refresh, stand_down;
    logic        late_reg, late_next, parked_reg, parked_next, pumped_reg, pumped_next;
    logic        rest_reg, rest_next, caught_reg, caught_next, fresh_reg, fresh_next;
    logic        following_reg, following_next, quick_reg, quick_next;
    logic        pk_now, pk_last, selected, arm_this, popped, release_done, peak, quiet, stay;
    logic        yields, dropped, rested, near, near_reg, near_next, pump_ended;
    logic        qualified_reg, qualified_next, input_switch, gate_switch, cap_reset, output_select;
    logic        rose_reg, fell_reg, cap_reset_next, release_held, release_now, release_input;

    assign pk_now       = pk_sync[c];
    assign selected     = tsel_sync == ID;
    assign arm_this     = arm[c];
    assign popped       = pop && fifo_head == ID;
    assign release_done = count >= RELEASE_LAST && !in_event[1 - c];
    assign peak         = peak_seen[c] && !(peak_seen[1 - c] && yields);
    assign dropped      = in_event[c] && takes[1 - c];
    assign quiet        = pk_now && pk_last && low_count == 0;
    // Two high samples in EMPTY show the input below vth. The synchroniser holds two
    // samples from before EMPTY, and the comparator takes about two clocks to follow once
    // wi has closed, so they count from the fifth clock in EMPTY on, and through the track
    // of an arm from EMPTY up to the first sample taken after its handoff. A cell arms after
    // RECOVER_CLOCKS whatever they show, or at once after a release that closed wi with rs
    // if its last two samples were high (a quick arm, below).
    assign rested       = pk_now && pk_last
                          && (state == EMPTY ? count >= SAMPLED_LAST
                                             : fresh_reg && !quick_reg
                                               && (state == TRACK || count <= EARLY_DONE));
    // Two high samples in a walk's or refresh's track taken at least 40 ns after rs closed,
    // or up to the first sample taken after its handoff, show its OTA still on the high rail,
    // as do those of a quick arm's track.
    assign near         = pk_now && pk_last
                          && (fresh_reg ? quick_reg && (state == TRACK || count <= EARLY_DONE)
                                        : state == TRACK ? count >= SAMPLED_LAST : count <= EARLY_DONE);
    assign stay         = state_next == state;
    assign pump_ended   = state == ARMED && !early && late_reg && pk_now;
    assign release_held = unarmed[1 - c];

    // Quick arm
    // Closing wi connects the OTA input, still at the held level, to the shared vin, which
    // would disturb a cell near its peak. So a released cell keeps wi open while its OTA
    // follows C_H down, RELEASE_CLOCKS, and while the other cell has an event, but closes it
    // as soon as no other cell writes. If that is at once, with rs, the OTA compares vin with
    // C_H as C_H falls to vth, and two high samples by the end of the release show the input
    // below the falling C_H. The cell then arms on its first EMPTY clock, three clocks
    // sooner, so a pulse that starts rising as the DAQ releases the cell is still met before
    // its last 20 mV. Those samples come from an OTA on its high rail and also fit a tail a
    // little above vth, so such an arm counts as near, as a walk does: a low run after its
    // handoff qualifies on six samples, and a shorter one parks the cell.
    assign release_input = normal && !writing[1 - c] && !arm[1 - c];

    // Handoff
    // In TRACK rs and wg are both closed: with vin below vth the OTA rests high and C_H
    // stays at vth; with vin above, the loop drives M1 so that C_H follows vin, the
    // current flowing through the reset switch into vth, up to M1's largest current.
    // When rs then opens the loop is not at its rail unless vin was that far above vth.
    // TRACK ends after TRACK_CLOCKS, and not within vth's recovery.
    assign track_done = count >= TRACK_LAST && vth_quiet;

    // Pump window
    // The synchronised pk of the last TRACK clock and of the first EARLY_CLOCKS ARMED
    // clocks was sampled before rs opened. Low there means the input stood above vth at
    // the handoff (a late arm, on a tail or on a rising pulse), and C_H then catches up
    // with it, at M1's largest current if the loop sat at its rail. An OTA that rested on
    // its high rail can also reach the input only after rs has opened, with pk high until
    // then. So after every handoff a low run that starts within the window, the next
    // PUMP_CLOCKS samples, counts as an event only once it outlasts the window by the
    // qualifying three samples, so that the loop has left its rail before the peak that it
    // takes; if pk rises sooner it was the pump, and the cell is parked above a falling
    // input. The window is longer than the slowest corner's pump, walks included, since a
    // walk's pump is set by the OTA leaving its high rail as much as by the tail.
    // An arm from rest, whose pk was high on two samples at most RISING_CLOCKS samples
    // before it left EMPTY or in its track and early clocks, saw the input below vth or just
    // rising through it, so a low run after it is a pulse and qualifies on three samples;
    // only the parking stays. The window would otherwise swallow a 0.3 V pulse that starts
    // rising as the cell arms. A tail arm has seen pk low since the pulse that the other
    // cell took, or since its own release. Once a pump has ended, C_H
    // stands above the input, which can come back above it only by rising, so a low run
    // that starts later in the window is a pulse too. A handoff on a steep rise pumps C_H
    // above the input for a sample or two before the rise overtakes it again; within the
    // last 20 mV of a 0.3 V pulse's rise it pumps C_H past the top, and that pulse is lost.
    // A walk or refresh whose OTA stayed on its high rail 40 ns into the track, near vth,
    // found the input below vth or too little above it for the OTA to answer that soon, and
    // the pump after its handoff is short: at most NEAR_PUMP_CLOCKS samples at every corner
    // of the release sweep. There a low run qualifies once it outlasts them by the
    // qualifying three, as after a quick arm; otherwise a walk that hands off on a 0.3 V
    // pulse's rise takes its peak for a pump. A walk whose pk fell sooner follows a steep
    // input with its loop perhaps at the rail, and keeps the window, so that the loop has
    // left the rail before the peak that it takes. Such a short pump still parks the cell.
    assign early     = state == ARMED && count < EARLY_DONE;
    assign in_window = state == ARMED && !early && count < WINDOW_END;

    // Walk and stand-down
    // A parked cell that stays quiet after its handoff tracks again, which brings C_H down
    // to the input. The steep part of a tail is walked on time: WALK_CLOCKS after the
    // handoff or once its pump window has closed, whichever is later, then twice
    // WALK_CLOCKS after the next handoff, TIMED_WALKS in all. Later walks would race the
    // next pulse's rise, so past them a parked cell stands aside: it stays armed, since a
    // pulse may yet rise through its C_H, and the other cell arms beside it with no wait for
    // a reset of this cell and for vth. The parked cell stands down to EMPTY once that arm is
    // past its window and quiet, so that the kick of its reset meets an open reset switch,
    // and not before, since a pulse rising through its C_H shows on pk only once its OTA has
    // left the high rail, some 50 ns late. Every armed cell tracks every
    // REFRESH_CLOCKS against upward leakage. None of these starts during an event or
    // before the pump window has closed. TIMED_WALKS is 2, and its two waits are compared
    // on their own, since one shifted comparison made the flow's block 20 to 50 uW larger.
    assign walk_due   = (walk_level == 2'd0 && count >= WALK_FIRST)
                        || (walk_level == 2'd1 && count >= WALK_SECOND);
    assign walk       = state == ARMED && normal && parked_reg && !early && !in_window && !late_reg
                        && quiet && walk_due;
    assign stand_down = state == ARMED && normal && parked_reg && !early && !in_window && !late_reg
                        && quiet && walk_level == 2'(TIMED_WALKS) && steady[1 - c];
    assign refresh = state == ARMED && normal && !early && !in_window && !late_reg && quiet
                     && refresh_count == REFRESH_LAST;

    // Two cells writing
    // A pulse that rises through a cell standing aside is seen by both. If both qualify on
    // one clock, the cell standing aside yields, or cell 1 if both or neither do. Once one
    // cell closes, the other drops its event and is parked above the falling input, where
    // its timed walks start over.
    assign yields = aside[c] ? !aside[1 - c] || ID == 1'b1 : !aside[1 - c] && ID == 1'b1;

    assign writing[c]  = state == TRACK || state == ARMED || state == CLOSING;
    assign reading[c]  = state == READOUT;
    assign unarmed[c]  = state == EMPTY || state == TRACK;
    assign aside[c]    = state == ARMED && parked_reg && walk_level == 2'(TIMED_WALKS) && !early && !in_window;
    assign steady[c]   = state == ARMED && !early && !in_window && quiet && !aside[c];
    assign peak_seen[c] = state == ARMED && pk_now && qualified[c];
    assign takes[c]    = peak;
    assign release_now = normal && !release_held
                         && ((state == READOUT && reset_edge) || state == WAITING);
    assign release_start[c] = release_now;
    assign closing[c]  = state == CLOSING;
    assign in_event[c] = state == ARMED && (!pk_now || low_count != 0);
    assign ready[c]    = state == EMPTY && (count >= RECOVER_LAST
                                            || following_reg && pk_now && pk_last);

    assign qualified[c]  = qualified_reg;
    assign cap_held[c]   = !cap_reset;
    assign reset_rose[c] = rose_reg;
    assign track_fell[c] = fell_reg;
    assign wi[c]         = input_switch;
    assign wg[c]         = gate_switch;
    assign rs[c]         = cap_reset;
    assign os[c]         = output_select;

    assign cap_reset_next = state_next == EMPTY || state_next == TRACK || state_next == RELEASING;

    // sequence
    always_comb begin
      state_next = state;
      if (test_mode && selected) begin
        case (state)
          EMPTY:
            if (vth_quiet && cap_held == '0) begin
              if (force_sync) state_next = CLOSING;
              else if (write_sync && count >= SETTLE_LAST) state_next = TRACK;
            end
          TRACK:
            if (force_sync) state_next = CLOSING;
            else if (track_done) state_next = ARMED;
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
          TRACK, ARMED, CLOSING:  state_next = EMPTY;
          HELD, READOUT, WAITING: state_next = RELEASING;
          RELEASING:              if (release_done) state_next = EMPTY;
          default:                state_next = EMPTY;
        endcase
      end else begin
        case (state)
          EMPTY:     if (arm_this) state_next = TRACK;
          TRACK:     if (track_done) state_next = ARMED;
          ARMED:     if (peak) state_next = CLOSING;
                     else if (stand_down) state_next = EMPTY;
                     else if (walk || refresh) state_next = TRACK;
          CLOSING:   state_next = HELD;
          HELD:      if (popped) state_next = READOUT;
          // The reset of a full cell kicks vth while the other cell's C_H still follows
          // it, so the reset waits until that cell is armed, which also keeps a walk short.
          READOUT:   if (release_now) state_next = RELEASING;
                     else if (reset_edge) state_next = WAITING;
          WAITING:   if (release_now) state_next = RELEASING;
          RELEASING: if (release_done) state_next = EMPTY;
          default:   state_next = EMPTY;
        endcase
      end
    end

    // counters and flags
    always_comb begin
      count_next   = '0;
      low_next     = '0;
      refresh_next = '0;

      if (stay)
        count_next = count == COUNT_LAST ? count : count + 4'd1;

      if (stay && state == ARMED)
        refresh_next = refresh_count == REFRESH_LAST ? refresh_count : refresh_count + 12'd1;

      // low samples of an event, and in EMPTY the samples since pk was last high on two
      if ((stay && state == ARMED && !early && !pk_now) || (state == EMPTY && !rested))
        low_next = low_count == PUMPED ? low_count : low_count + 4'd1;

      if (dropped) low_next = '0;

      // pk means nothing before EMPTY, so an arm is from rest only once pk has been high there
      if (state_next == EMPTY && state != EMPTY) low_next = PUMPED;

      qualified_next = stay && state == ARMED && !early && !pk_now && !dropped
                       && low_next >= (!late_reg || rest_reg ? QUALIFIED
                                       : near_reg ? NEAR_PUMPED : PUMPED);

      // late: a low run that may be the pump, until pk rises or the run outlasts the window;
      // a dropped event counts as one, so that its last low samples make no peak
      if (state_next != ARMED)                late_next = 1'b0;
      else if (dropped)                       late_next = 1'b1;
      else if (state != ARMED)                late_next = !pk_now;
      else if (early)                         late_next = late_reg || !pk_now;
      else if (pk_now || qualified_next)      late_next = 1'b0;
      else                                    late_next = late_reg || (in_window && !caught_reg);

      // caught up: a late run has ended since the handoff, so C_H stands above the input
      if (state_next != ARMED || state != ARMED) caught_next = 1'b0;
      else                                       caught_next = caught_reg || pump_ended;

      // any low sample from the handoff to the end of its window
      if (state_next != ARMED)                pumped_next = 1'b0;
      else if (state != ARMED)                pumped_next = !pk_now;
      else                                    pumped_next = pumped_reg || (!pk_now && (early || in_window));

      // parked: set when a pump ends, cleared when a window ends with no low sample; an arm
      // that shows the input below vth by its first sample after the handoff had no pump,
      // since its earlier low samples were the comparator coming back from READ
      if (state_next != ARMED && state_next != TRACK)          parked_next = 1'b0;
      else if (dropped)                                        parked_next = 1'b1;
      else if (pump_ended && !rested)                          parked_next = 1'b1;
      else if (in_window && count_next == WINDOW_END && !pumped_next)
                                                               parked_next = 1'b0;
      else                                                     parked_next = parked_reg;

      // arm from rest, from the samples in EMPTY, its track and the handoff, kept to the next
      // track
      if (state == EMPTY)                 rest_next = rested || low_count < RISING_LAST;
      else if (dropped)                   rest_next = 1'b0;
      else if (state == TRACK || stay)    rest_next = rest_reg || rested;
      else                                rest_next = 1'b0;

      // a walk or refresh that saw its OTA on the high rail, near vth, to the next track or
      // a dropped event
      if (dropped)                                         near_next = 1'b0;
      else if (state == TRACK || (stay && state == ARMED)) near_next = near_reg || near;
      else                                                 near_next = 1'b0;

      // an arm from EMPTY, up to its first sample taken after the handoff
      if (state == EMPTY)                 fresh_next = state_next == TRACK;
      else if (state == TRACK || early)   fresh_next = fresh_reg && (state_next == TRACK || state_next == ARMED);
      else                                fresh_next = 1'b0;

      // a release that closed wi with rs, so that pk follows vin through it
      if (state != RELEASING && state_next == RELEASING) following_next = release_input;
      else if (state == RELEASING || state == EMPTY)
                                          following_next = following_reg && (state_next == RELEASING
                                                                             || state_next == EMPTY);
      else                                following_next = 1'b0;

      // quick arm, up to the first sample taken after its handoff
      if (state == EMPTY)                 quick_next = state_next == TRACK && count < RECOVER_LAST;
      else if (state == TRACK || early)   quick_next = quick_reg && (state_next == TRACK || state_next == ARMED);
      else                                quick_next = 1'b0;

      // timed walks so far; an arm from empty, an unparked cell or a dropped event starts over
      if (!parked_next || dropped)               level_next = '0;
      else if (walk && walk_level != 2'(TIMED_WALKS)) level_next = walk_level + 2'd1;
      else                                       level_next = walk_level;
    end

    always_ff @(posedge clk or negedge arst_n)
      if (!arst_n) begin
        state         <= EMPTY;
        pk_last       <= 1'b0;
        count         <= '0;
        low_count     <= '0;
        refresh_count <= '0;
        walk_level    <= '0;
        pumped_reg    <= 1'b0;
        late_reg      <= 1'b0;
        parked_reg    <= 1'b0;
        rest_reg      <= 1'b0;
        caught_reg    <= 1'b0;
        fresh_reg     <= 1'b0;
        following_reg <= 1'b0;
        quick_reg     <= 1'b0;
        near_reg      <= 1'b0;
        qualified_reg <= 1'b0;
        rose_reg      <= 1'b0;
        fell_reg      <= 1'b0;
        input_switch  <= 1'b1;
        gate_switch   <= 1'b0;
        cap_reset     <= 1'b1;
        output_select <= 1'b0;
      end else begin
        state         <= state_next;
        pk_last       <= pk_now;
        count         <= count_next;
        low_count     <= low_next;
        refresh_count <= refresh_next;
        walk_level    <= level_next;
        pumped_reg    <= pumped_next;
        late_reg      <= late_next;
        parked_reg    <= parked_next;
        rest_reg      <= rest_next;
        caught_reg    <= caught_next;
        fresh_reg     <= fresh_next;
        following_reg <= following_next;
        quick_reg     <= quick_next;
        near_reg      <= near_next;
        qualified_reg <= qualified_next;
        input_switch  <= state_next == EMPTY || state_next == TRACK || state_next == ARMED
                         || state_next == CLOSING
                         || (state_next == RELEASING && (release_input || (state == RELEASING && input_switch)));
        gate_switch   <= state_next == TRACK || state_next == ARMED;
        cap_reset     <= cap_reset_next;
        rose_reg      <= cap_reset_next && !cap_reset;
        fell_reg      <= state == TRACK && state_next == ARMED;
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
