// Start-up and recovery sequence of the loop: bias wait, band search, frequency lock, acquisition
// with gear, gain trim and tracking with lock detection. A frequency lock that ends on u = 31 or
// u = 0 would leave the lock word inside lock_detect's end zones, so we move one band towards the
// target and lock again, once per attempt, and go back to the first band's end code if the
// neighbour ends on its opposite end. Loss of lock, a change of N and RESTART begin a new attempt at
// band search, and the third failed attempt in a row parks both DACs at mid code with cal_fail and
// its cause until RESTART or a new N. next_state and next_band are the state and band that this
// edge registers, reset included, from which dpll_logic registers its DAC band and lock flag.
module sequencer (
  input  logic              clock,
  input  logic              rst_n,

  // controls from regs
  input  logic [15:0]       bias_wait,
  input  logic              ratio_changed,
  input  logic              restart,
  input  logic              trim_bypass,
  input  logic              band_override_enable,
  input  logic [3:0]        band_override,
  input  logic              word_override_enable,
  input  logic [9:0]        word_override,
  input  logic [7:0]        kp,
  input  logic [15:0]       ki,

  // searches
  input  logic              search_done,
  input  logic [3:0]        search_band,
  input  logic              lock_done,
  input  logic [4:0]        lock_u,
  input  logic              lock_out_of_range,

  // loop
  input  logic signed [4:0] error,
  input  logic [25:0]       integral,

  // trim
  input  logic              trim_done,
  input  logic              trim_fail,
  input  logic [7:0]        kp_code,
  input  logic [15:0]       ki_code,

  // lock detection
  input  logic              locked,
  input  logic              lost,

  output logic [2:0]        state,
  output logic [2:0]        next_state,
  output logic              bias_en,
  output logic              loop_run,
  output logic              gear,
  output logic [7:0]        loop_kp,
  output logic [15:0]       loop_ki,
  output logic [9:0]        preset_word,
  output logic [15:0]       preset_fraction,
  output logic [3:0]        band,
  output logic [3:0]        next_band,
  output logic              search_start,
  output logic              lock_start,
  output logic              lock_preset,
  output logic              trim_start,
  output logic              lock_enable,
  output logic [1:0]        attempts,
  output logic              cal_fail,
  output logic [1:0]        cal_cause
);

  // states, as STATUS reads them
  localparam logic [2:0] BIAS_WAIT   = 3'd0;
  localparam logic [2:0] BAND_SEARCH = 3'd1;
  localparam logic [2:0] FREQ_LOCK   = 3'd2;
  localparam logic [2:0] ACQUIRE     = 3'd3;
  localparam logic [2:0] TRIM        = 3'd4;
  localparam logic [2:0] TRACK       = 3'd5;
  localparam logic [2:0] PARKED      = 3'd6;

  // causes
  localparam logic [1:0] OUT_OF_RANGE    = 2'd0;
  localparam logic [1:0] ACQUIRE_TIMEOUT = 2'd1;
  localparam logic [1:0] TRIM_FAILED     = 2'd2;
  localparam logic [1:0] NO_LOCK         = 2'd3;

  localparam logic [9:0] MID_WORD      = 10'd512;
  localparam logic [3:0] MID_BAND      = 4'd8;
  localparam int         QUIET_LIMIT   = 2;
  localparam int         QUIET_CYCLES  = 16;
  localparam int         ACQUIRE_LIMIT = 512;
  localparam int         TRACK_LIMIT   = 1024;
  localparam int         ATTEMPTS_MAX  = 3;
  localparam logic [4:0] TOP_CODE      = 5'd31;
  localparam logic [3:0] FASTEST_BAND  = 4'd0;
  localparam logic [3:0] SLOWEST_BAND  = 4'd15;

  logic [15:0] timer;
  logic [3:0]  quiet_run;
  logic        trimmed;
  logic        moved;
  logic        moved_faster;
  logic        first_in_range;
  logic        returning;
  logic [3:0]  found_band;

  logic [2:0]  state_next;
  logic [15:0] timer_next;
  logic [3:0]  quiet_run_next;
  logic        trimmed_next;
  logic        moved_next;
  logic        moved_faster_next;
  logic        first_in_range_next;
  logic        returning_next;
  logic [3:0]  found_band_next;
  logic [9:0]  preset_word_next;
  logic [15:0] preset_fraction_next;
  logic [3:0]  band_next;
  logic        search_start_next;
  logic        lock_start_next;
  logic        trim_start_next;
  logic [1:0]  attempts_next;
  logic        cal_fail_next;
  logic [1:0]  cal_cause_next;

  logic        restarting;
  logic        launch;
  logic        band_found;
  logic        enter_acquire;
  logic        load;
  logic        fail;
  logic [1:0]  cause;
  logic [4:0]  magnitude;
  logic        quiet;
  logic        at_top;
  logic        at_end;
  logic        neighbour;

  assign restarting = state != BIAS_WAIT && (restart || ratio_changed);
  assign magnitude  = error[4] ? 5'(-error) : 5'(error);
  assign quiet      = magnitude <= 5'(QUIET_LIMIT);
  assign at_top     = lock_u == TOP_CODE;
  assign at_end     = at_top || lock_u == 5'd0;
  assign neighbour  = band != (at_top ? FASTEST_BAND : SLOWEST_BAND);

  always_comb begin
    state_next           = state;
    timer_next           = timer;
    quiet_run_next       = quiet_run;
    trimmed_next         = trimmed;
    moved_next           = moved;
    moved_faster_next    = moved_faster;
    first_in_range_next  = first_in_range;
    returning_next       = 1'b0;
    found_band_next      = found_band;
    preset_word_next     = preset_word;
    preset_fraction_next = preset_fraction;
    band_next            = band;
    search_start_next    = 1'b0;
    lock_start_next      = 1'b0;
    trim_start_next      = 1'b0;
    attempts_next        = attempts;
    cal_fail_next        = cal_fail;
    cal_cause_next       = cal_cause;
    launch               = 1'b0;
    band_found           = 1'b0;
    enter_acquire        = 1'b0;
    load                 = 1'b0;
    fail                 = 1'b0;
    cause                = OUT_OF_RANGE;

    // A restart clears the failure count and wins over anything the state would do
    if (restarting) begin
      attempts_next  = '0;
      cal_fail_next  = 1'b0;
      cal_cause_next = '0;
      launch         = 1'b1;
    end else begin
      // progress within the state
      case (state)
        BIAS_WAIT:
          if (17'(timer) + 17'd1 >= 17'(bias_wait))
            launch = 1'b1;
          else
            timer_next = timer + 16'd1;

        BAND_SEARCH:
          if (search_done) begin
            band_next  = search_band;
            band_found = 1'b1;
          end

        // An end code moves the band once, so the target comes nearer mid code. If the neighbour
        // then ends on its opposite end code, the first band is the better of the two, and we wait
        // one cycle on its known end code so the DAC word is already there when the loop closes.
        FREQ_LOCK:
          if (returning)
            enter_acquire = 1'b1;
          else if (lock_done) begin
            if (!moved && at_end && neighbour && !band_override_enable) begin
              band_next           = at_top ? band - 4'd1 : band + 4'd1;
              moved_next          = 1'b1;
              moved_faster_next   = at_top;
              first_in_range_next = !lock_out_of_range;
              lock_start_next     = 1'b1;
            end else if (moved && at_end && at_top != moved_faster && first_in_range) begin
              band_next            = moved_faster ? band + 4'd1 : band - 4'd1;
              preset_word_next     = {moved_faster ? TOP_CODE : 5'd0, 5'd16};
              preset_fraction_next = '0;
              returning_next       = 1'b1;
            end else if (lock_out_of_range || (moved && at_end)) begin
              fail  = 1'b1;
              cause = OUT_OF_RANGE;
            end else begin
              preset_word_next     = {lock_u, 5'd16};
              preset_fraction_next = '0;
              enter_acquire        = 1'b1;
            end
          end

        ACQUIRE: begin
          quiet_run_next = (loop_run && quiet) ? quiet_run + 4'd1 : '0;
          if (loop_run && quiet && quiet_run == 4'(QUIET_CYCLES - 1)) begin
            preset_word_next     = integral[25:16];
            preset_fraction_next = integral[15:0];
            trimmed_next         = !trim_bypass;
            timer_next       = '0;
            quiet_run_next   = '0;
            if (trim_bypass)
              state_next = TRACK;
            else begin
              state_next      = TRIM;
              trim_start_next = 1'b1;
            end
          end else if (timer == 16'(ACQUIRE_LIMIT - 1)) begin
            fail  = 1'b1;
            cause = ACQUIRE_TIMEOUT;
          end else
            timer_next = timer + 16'd1;
        end

        // TRACK begins with one cycle in reset, so the loop starts from the acquired word
        // whatever the trim held last
        TRIM:
          if (trim_done) begin
            if (trim_fail) begin
              fail  = 1'b1;
              cause = TRIM_FAILED;
            end else begin
              state_next = TRACK;
              load       = 1'b1;
            end
          end

        TRACK:
          if (lost)
            launch = 1'b1;
          else if (locked)
            attempts_next = '0;
          else if (timer == 16'(TRACK_LIMIT - 1)) begin
            fail  = 1'b1;
            cause = NO_LOCK;
          end else
            timer_next = timer + 16'd1;

        default: ;
      endcase

      // failed attempt, the last one parks on the band found before any move
      if (fail) begin
        if (attempts == 2'(ATTEMPTS_MAX - 1)) begin
          state_next           = PARKED;
          band_next            = found_band;
          attempts_next        = 2'(ATTEMPTS_MAX);
          cal_fail_next        = 1'b1;
          cal_cause_next       = cause;
          preset_word_next     = MID_WORD;
          preset_fraction_next = '0;
        end else begin
          attempts_next = attempts + 2'd1;
          launch        = 1'b1;
        end
      end
    end

    // new attempt
    if (launch) begin
      moved_next           = 1'b0;
      preset_word_next     = MID_WORD;
      preset_fraction_next = '0;
      if (band_override_enable) begin
        band_next  = band_override;
        band_found = 1'b1;
      end else begin
        state_next        = BAND_SEARCH;
        search_start_next = 1'b1;
      end
    end

    if (band_found) begin
      found_band_next = band_next;
      if (word_override_enable) begin
        preset_word_next     = word_override;
        preset_fraction_next = '0;
        enter_acquire        = 1'b1;
      end else begin
        state_next      = FREQ_LOCK;
        lock_start_next = 1'b1;
      end
    end

    if (enter_acquire)
      state_next = ACQUIRE;

    if (launch || enter_acquire) begin
      timer_next     = '0;
      quiet_run_next = '0;
    end
  end

  assign next_state = rst_n ? state_next : BIAS_WAIT;
  assign next_band  = rst_n ? band_next : MID_BAND;

  always_ff @(posedge clock) begin
    if (!rst_n) begin
      state           <= BIAS_WAIT;
      bias_en         <= 1'b0;
      loop_run        <= 1'b0;
      gear            <= 1'b0;
      loop_kp         <= '0;
      loop_ki         <= '0;
      preset_word     <= MID_WORD;
      preset_fraction <= '0;
      band            <= MID_BAND;
      search_start    <= 1'b0;
      lock_start      <= 1'b0;
      lock_preset     <= 1'b0;
      trim_start      <= 1'b0;
      lock_enable     <= 1'b0;
      attempts        <= '0;
      cal_fail        <= 1'b0;
      cal_cause       <= '0;
      timer           <= '0;
      quiet_run       <= '0;
      trimmed         <= 1'b0;
      moved           <= 1'b0;
      moved_faster    <= 1'b0;
      first_in_range  <= 1'b0;
      returning       <= 1'b0;
      found_band      <= MID_BAND;
    end else begin
      state           <= state_next;
      bias_en         <= state_next != BIAS_WAIT;
      loop_run        <= (state_next == ACQUIRE || state_next == TRACK) && !enter_acquire && !load;
      gear            <= state_next == ACQUIRE;
      loop_kp         <= (state_next == TRACK && trimmed_next) ? kp_code : kp;
      loop_ki         <= (state_next == TRACK && trimmed_next) ? ki_code : ki;
      preset_word     <= preset_word_next;
      preset_fraction <= preset_fraction_next;
      band            <= band_next;
      search_start    <= search_start_next;
      lock_start      <= lock_start_next;
      lock_preset     <= state_next == FREQ_LOCK && !returning_next;
      trim_start      <= trim_start_next;
      lock_enable     <= state_next == TRACK;
      attempts        <= attempts_next;
      cal_fail        <= cal_fail_next;
      cal_cause       <= cal_cause_next;
      timer           <= timer_next;
      quiet_run       <= quiet_run_next;
      trimmed         <= trimmed_next;
      moved           <= moved_next;
      moved_faster    <= moved_faster_next;
      first_in_range  <= first_in_range_next;
      returning       <= returning_next;
      found_band      <= found_band_next;
    end
  end

endmodule
