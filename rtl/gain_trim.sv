// With the loop open, the trim holds the lock word (word0 plus fraction0, dithered onto the whole
// code) and ramps the phase across the TDC's range and back with a step added to one DAC, the
// integral one first. A least-squares line through each ramp, from running sums and one sequential
// divider, gives its slope, and the gain is the slope difference over the span of the two steps.
// Each direction has its own step, doubled at once when plainly too flat and halved when it crosses
// too fast, and the two are kept equal unless a drift leaves no equal pair that works. A third ramp
// in the first direction follows each pair, so a drift linear in time drops out of the gain. The
// drift the integral ramps show is taken out of the lock word for the proportional ramps.
// next_busy and next_hold_p are the values that this edge registers, reset included, for
// dpll_logic's p register.
// The error arrives half a period before the edge, so what it decides is computed for each of its
// 17 codes from the registers and picked by `select`, the same code one-hot (select[k] for k - 8).
module gain_trim (
  input  logic              clock,
  input  logic              rst_n,
  input  logic              start,
  input  logic signed [4:0] error,
  input  logic [16:0]       select,
  input  logic [9:0]        word0,
  input  logic [15:0]       fraction0,
  output logic              busy,
  output logic              next_busy,
  output logic              done,
  output logic              fail,
  output logic [9:0]        hold_word,
  output logic [6:0]        hold_p,
  output logic [6:0]        next_hold_p,
  output logic [7:0]        kp_code,
  output logic [15:0]       ki_code,
  output logic [15:0]       g_p,
  output logic [15:0]       g_i,
  output logic [1:0]        fail_cause
);

  typedef enum logic [2:0] {IDLE, MOVE, WAIT, DECIDE, CORRECT, FINISH} state_t;

  // divider jobs
  typedef enum logic [2:0] {NONE, SLOPE, SHIFT, GAIN_INTEGRAL, KI, GAIN_PROPORTIONAL, KP, THIRD_SLOPE} job_t;

  // end of the TDC's range a move started from
  localparam logic [1:0] NOWHERE = 2'd0;
  localparam logic [1:0] TOP     = 2'd1;
  localparam logic [1:0] BOTTOM  = 2'd2;

  // what the next state does to a step
  localparam logic [2:0] KEPT    = 3'd0;
  localparam logic [2:0] FIRST   = 3'd1;
  localparam logic [2:0] HALVED  = 3'd2;
  localparam logic [2:0] DOUBLED = 3'd3;
  localparam logic [2:0] BEGUN   = 3'd4;

  // how far a step may still grow: freely, only when the phase crawls, or not at all
  localparam logic [1:0] FREE      = 2'd0;
  localparam logic [1:0] HELD      = 2'd1;
  localparam logic [1:0] STEEP_CAP = 2'd2;

  // fail causes
  localparam logic [1:0] STEEP      = 2'd1;
  localparam logic [1:0] FLAT       = 2'd2;
  localparam logic [1:0] WRONG_SIGN = 2'd3;

  // cycle and move limits
  localparam int SETTLE_CYCLES = 3;
  localparam int RAMP_CYCLES   = 96;
  localparam int LEAST_CYCLES  = 24;
  localparam int MOVE_LIMIT    = 7;

  // A step is given up as too flat when it moves the phase fewer than FLAT_CODES in FLAT_CYCLES,
  // or, once the other direction has its ramp, when the two would average below about 0.27 LSB a
  // cycle: other count * (PAIR_CODES - codes moved) > PAIR_PRODUCT.
  localparam int FLAT_CYCLES  = 24;
  localparam int FLAT_CODES   = 7;
  localparam int CRAWL_CODES  = 3;
  localparam int PAIR_CODES   = 13;
  localparam int PAIR_PRODUCT = 360;

  // Slopes are held in 2^-20 LSB a cycle: a slope difference of 2^19 is a mean ramp of 0.25 LSB
  // a cycle, and 2^18 one of 0.125.
  localparam logic [22:0] ENOUGH = 23'd1 << 19;
  localparam logic [22:0] FLOOR  = 23'd1 << 18;

  // steps in half codes, lock word shifts in 2^-10 codes
  localparam logic [10:0] INTEGRAL_STEP      = 11'd2;
  localparam logic [10:0] PROPORTIONAL_LIMIT = 11'd126;
  localparam logic [20:0] SHIFT_TOP          = 21'd4095;
  localparam logic [33:0] DRIFT_TOP          = (34'd1 << 30) - 34'd1;

  // Kp*16 = 1.152/g_p and Ki*65536 = 73.728/g_i, rounded, as 144/125 and 9216/125
  localparam logic [41:0] KP_NUMERATOR = 42'd2 * 42'd144 << 16;
  localparam logic [41:0] KI_NUMERATOR = 42'd2 * 42'd9216 << 16;

  // registers
  state_t             state;
  job_t               job;
  logic [9:0]         word;
  logic [15:0]        fraction, dither;
  logic [10:0]        limit, step_faster, step_slower;
  logic [1:0]         cap_faster, cap_slower;
  logic               valid_faster, valid_slower;
  logic [6:0]         count_faster, count_slower;
  logic               proportional, faster, recording, third;
  logic [1:0]         origin;
  logic [6:0]         counter;
  logic signed [4:0]  start_code;
  logic [6:0]         count;
  logic signed [10:0] sum_e;
  logic signed [16:0] sum_ke;
  logic               turned;
  logic [2:0]         moves;
  logic               saved;
  logic [11:0]        total;
  logic signed [22:0] difference;
  logic signed [21:0] slope_faster, slope_slower;
  logic               negative, pending_faster;
  logic               divide;
  logic [41:0]        dividend;
  logic [23:0]        divisor;

  state_t             state_next;
  job_t               job_next;
  logic [9:0]         word_next;
  logic [15:0]        fraction_next, dither_next;
  logic [10:0]        limit_next, step_faster_next, step_slower_next;
  logic [2:0]         faster_change, slower_change;
  logic [1:0]         cap_faster_next, cap_slower_next;
  logic               valid_faster_next, valid_slower_next;
  logic [6:0]         count_faster_next, count_slower_next;
  logic               proportional_next, faster_next, recording_next, third_next;
  logic [1:0]         origin_next;
  logic [6:0]         counter_next;
  logic signed [4:0]  start_code_next;
  logic [6:0]         count_next;
  logic signed [10:0] sum_e_next;
  logic signed [16:0] sum_ke_next;
  logic               turned_next;
  logic [2:0]         moves_next;
  logic               saved_next;
  logic [11:0]        total_next;
  logic signed [22:0] difference_next;
  logic signed [21:0] slope_faster_next, slope_slower_next;
  logic               negative_next, pending_faster_next;
  logic               divide_next;
  logic [41:0]        dividend_next;
  logic [23:0]        divisor_next;
  logic               busy_next, done_next, fail_next;
  logic [1:0]         fail_cause_next;
  logic [9:0]         hold_word_next;
  logic [6:0]         hold_p_next;
  logic [7:0]         kp_code_next;
  logic [15:0]        ki_code_next;
  logic [15:0]        g_p_next, g_i_next;

  // divider
  logic        divider_done;
  logic [20:0] quotient;

  divider_seq #(
    .DIVIDEND (42),
    .DIVISOR  (24),
    .QUOTIENT (21),
    .STAGES   (3)
  ) divider (
    .clock    (clock),
    .rst_n    (rst_n),
    .start    (divide),
    .dividend (dividend),
    .divisor  (divisor),
    .busy     (),
    .done     (divider_done),
    .quotient (quotient)
  );

  logic signed [21:0] signed_quotient;
  logic [15:0]        gain;
  logic [22:0]        gain_125;
  logic [7:0]         kp_quotient;

  assign signed_quotient = $signed({1'b0, quotient});
  assign gain            = (quotient > 21'd65535) ? 16'hFFFF : quotient[15:0];
  assign gain_125        = {gain, 7'd0} - {6'd0, gain, 1'b0} - {7'd0, gain};
  assign kp_quotient     = (quotient > 21'd255) ? 8'hFF : quotient[7:0];

  // The third ramp's slope replaces the first, and the second slope moves by half the change, as a
  // drift linear in time has moved it by the third ramp. These run from the divider's registers.
  logic signed [21:0] third_slope, faster_moved, slower_moved;
  logic signed [22:0] half_faster_move, half_slower_move;

  assign third_slope      = negative ? -signed_quotient : signed_quotient;
  assign half_faster_move = (23'(third_slope) - 23'(slope_faster)) >>> 1;
  assign half_slower_move = (23'(third_slope) - 23'(slope_slower)) >>> 1;
  assign slower_moved     = 22'(23'(slope_slower) + half_faster_move);
  assign faster_moved     = 22'(23'(slope_faster) + half_slower_move);

  // lock word moved by the shift the divider found
  logic [17:0]        shift;
  logic signed [27:0] shifted_lock;
  logic [25:0]        lock_moved;
  logic [9:0]         word_moved;
  logic [15:0]        fraction_moved;

  assign shift        = {((quotient > SHIFT_TOP) ? SHIFT_TOP[11:0] : quotient[11:0]), 6'd0};
  assign shifted_lock = negative ? $signed({2'b00, word, fraction}) - $signed({10'd0, shift})
                                 : $signed({2'b00, word, fraction}) + $signed({10'd0, shift});
  assign lock_moved     = shifted_lock[27] ? 26'd0 : shifted_lock[26] ? '1 : shifted_lock[25:0];
  assign word_moved     = lock_moved[25:16];
  assign fraction_moved = lock_moved[15:0];

  // ramp fit: slope = (12*sum(k*e) - 6*(n-1)*sum(e)) / (n^3 - n), k from 0
  logic signed [21:0] numerator;
  logic [20:0]        denominator;
  logic [21:0]        numerator_magnitude;
  logic               numerator_negative;
  logic [41:0]        slope_dividend;
  logic [23:0]        slope_divisor;
  logic signed [19:0] sum_ke_twelve;
  logic signed [7:0]  count_less;
  logic signed [18:0] count_sum;
  logic signed [21:0] count_sum_six;
  logic [13:0]        count_square;
  logic [20:0]        count_cube;

  assign sum_ke_twelve = $signed({sum_ke, 3'b000}) + $signed({sum_ke[16], sum_ke, 2'b00});
  assign count_less    = $signed({1'b0, count}) - 8'sd1;
  assign count_sum     = count_less * sum_e;
  assign count_sum_six = $signed({count_sum, 2'b00}) + $signed({count_sum[18], count_sum, 1'b0});
  assign numerator     = 22'(sum_ke_twelve) - count_sum_six;
  assign count_square  = count * count;
  assign count_cube    = count_square * count;
  assign denominator   = count_cube - {14'd0, count};
  assign numerator_negative  = numerator[21];
  assign numerator_magnitude = numerator_negative ? 22'(-numerator) : 22'(numerator);
  assign slope_dividend = {numerator_magnitude[20:0], denominator};
  assign slope_divisor  = {2'b00, denominator, 1'b0};

  // where the phase is
  logic [1:0] side;
  logic       error_negative;

  assign side           = select[16] ? TOP : select[0] ? BOTTOM : NOWHERE;
  assign error_negative = |select[7:0];

  // the move under way, and the other direction
  logic [10:0] step, other, step_least;
  logic [1:0]  cap, other_cap;
  logic        valid, other_valid;
  logic [6:0]  other_count;

  assign step        = faster ? step_faster : step_slower;
  assign cap         = faster ? cap_faster : cap_slower;
  assign valid       = faster ? valid_faster : valid_slower;
  assign other       = faster ? step_slower : step_faster;
  assign other_cap   = faster ? cap_slower : cap_faster;
  assign other_valid = faster ? valid_slower : valid_faster;
  assign other_count = faster ? count_slower : count_faster;
  assign step_least  = proportional ? 11'd2 : 11'd1;

  // each step doubled up to the limit, and halved, kept to whole codes on the proportional DAC
  logic [10:0] faster_doubled, slower_doubled, faster_halved, slower_halved;

  assign faster_doubled = ({step_faster, 1'b0} < {1'b0, limit}) ? {step_faster[9:0], 1'b0} : limit;
  assign slower_doubled = ({step_slower, 1'b0} < {1'b0, limit}) ? {step_slower[9:0], 1'b0} : limit;
  assign faster_halved  = {1'b0, step_faster[10:1]} + {10'd0, proportional && step_faster[1]};
  assign slower_halved  = {1'b0, step_slower[10:1]} + {10'd0, proportional && step_slower[1]};

  // How far each code is from the start code, whether the step would grow from there, and the
  // ramp's sums with that code added
  logic [16:0]        grows;
  logic signed [10:0] sum_e_codes [17];
  logic signed [16:0] sum_ke_codes [17];
  logic signed [10:0] sum_e_added;
  logic signed [16:0] sum_ke_added;
  logic               grow, follow;

  for (genvar code = 0; code < 17; code++) begin : codes
    localparam logic signed [4:0] CODE = 5'(code - 8);

    logic signed [5:0]  travel_signed;
    logic [5:0]         travel;
    logic [10:0]        pair_product;
    logic               flat;
    logic signed [11:0] count_error;

    assign travel_signed = $signed({CODE[4], CODE}) - $signed({start_code[4], start_code});
    assign travel        = travel_signed[5] ? 6'(-travel_signed) : 6'(travel_signed);
    assign pair_product  = other_count * (4'(PAIR_CODES) - travel[3:0]);
    assign flat          = other_valid ? (travel < 6'(PAIR_CODES) && pair_product > 11'(PAIR_PRODUCT))
                                       : travel < 6'(FLAT_CODES);
    assign grows[code]   = (cap == FREE && flat) || (cap == HELD && travel < 6'(CRAWL_CODES));

    assign count_error        = $signed({1'b0, count}) * CODE;
    assign sum_e_codes[code]  = sum_e + 11'(CODE);
    assign sum_ke_codes[code] = sum_ke + 17'(count_error);
  end

  assign grow = |(select & grows);

  always_comb begin
    sum_e_added  = '0;
    sum_ke_added = '0;
    for (int code = 0; code < 17; code++) begin
      sum_e_added  |= {11{select[code]}} & sum_e_codes[code];
      sum_ke_added |= {17{select[code]}} & sum_ke_codes[code];
    end
  end

  assign follow = cap == FREE && other_cap == FREE && other < limit;

  // decision, on the saved result when the doubled steps crossed too fast. Both steps double
  // together or not at all, so that a pair below ENOUGH is never made unequal here.
  logic signed [22:0] difference_now, chosen_difference;
  logic [22:0]        difference_magnitude;
  logic [11:0]        total_now, chosen_total;
  logic               difference_negative, double_faster, double_slower;
  logic [10:0]        first_proportional;

  assign difference_now       = 23'(slope_slower) - 23'(slope_faster);
  assign total_now            = {1'b0, step_faster} + {1'b0, step_slower};
  assign chosen_difference    = saved ? difference : difference_now;
  assign chosen_total         = saved ? total : total_now;
  assign difference_negative  = chosen_difference[22];
  assign difference_magnitude = difference_negative ? 23'(-chosen_difference) : 23'(chosen_difference);
  assign double_faster        = cap_faster != STEEP_CAP && step_faster < limit;
  assign double_slower        = cap_slower != STEEP_CAP && step_slower < limit;

  // The first proportional step is 16 times the mean integral step, as the proportional LSB is
  // designed as 1/16 of the integral LSB.
  assign first_proportional = (chosen_total > 12'd15) ? PROPORTIONAL_LIMIT : {chosen_total[7:0], 3'd0};

  // The drift times the span of the two steps, and the lock word shift that cancels it,
  // drift / g = drift_sum / (2 * difference) codes.
  logic [3:0]         faster_power, slower_power;
  logic signed [33:0] drift_sum;
  logic [33:0]        drift_magnitude;
  logic [29:0]        drift_clamped;
  logic               drift_negative;

  assign faster_power = step_faster[9] ? 4'd9 : step_faster[8] ? 4'd8 : step_faster[7] ? 4'd7
                      : step_faster[6] ? 4'd6 : step_faster[5] ? 4'd5 : step_faster[4] ? 4'd4
                      : step_faster[3] ? 4'd3 : step_faster[2] ? 4'd2 : step_faster[1] ? 4'd1 : 4'd0;
  assign slower_power = step_slower[9] ? 4'd9 : step_slower[8] ? 4'd8 : step_slower[7] ? 4'd7
                      : step_slower[6] ? 4'd6 : step_slower[5] ? 4'd5 : step_slower[4] ? 4'd4
                      : step_slower[3] ? 4'd3 : step_slower[2] ? 4'd2 : step_slower[1] ? 4'd1 : 4'd0;
  assign drift_sum    = (34'(slope_slower) <<< faster_power) + (34'(slope_faster) <<< slower_power);
  assign drift_negative  = drift_sum[33];
  assign drift_magnitude = drift_negative ? 34'(-drift_sum) : 34'(drift_sum);
  assign drift_clamped   = (drift_magnitude > DRIFT_TOP) ? DRIFT_TOP[29:0] : drift_magnitude[29:0];

  logic [41:0] shift_dividend;
  logic [23:0] shift_divisor;

  assign shift_dividend = {1'b0, drift_clamped, 11'd0} + {18'd0, chosen_difference, 1'b0};
  assign shift_divisor  = {chosen_difference[21:0], 2'b00};

  // gain operands: round(difference / (8 * total)), from 2^-20 to 2^-16
  logic [41:0] gain_dividend;
  logic [23:0] gain_divisor;

  assign gain_dividend = {18'd0, chosen_difference, 1'b0} + {27'd0, chosen_total, 3'd0};
  assign gain_divisor  = {8'd0, chosen_total, 4'd0};

  // operands for a gain held from an earlier edge
  logic [41:0] held_gain_dividend;
  logic [23:0] held_gain_divisor;
  logic [10:0] held_first_proportional;

  assign held_gain_dividend      = {18'd0, difference, 1'b0} + {27'd0, total, 3'd0};
  assign held_gain_divisor       = {8'd0, total, 4'd0};
  assign held_first_proportional = (total > 12'd15) ? PROPORTIONAL_LIMIT : {total[7:0], 3'd0};

  // Integral step limit, in half codes, that keeps the dithered codes inside 0..1023. It is a
  // power of two, so that every integral step is one and the drift needs shifts, not multipliers.
  logic [10:0] word_room, word_limit;
  assign word_room  = (word0 < 10'd512) ? {word0, 1'b0}
                    : (word0 == 10'd1023) ? 11'd0 : {10'd1022 - word0, 1'b0};
  assign word_limit = word_room[10] ? 11'd1024 : word_room[9] ? 11'd512 : word_room[8] ? 11'd256
                    : word_room[7] ? 11'd128 : word_room[6] ? 11'd64 : word_room[5] ? 11'd32
                    : word_room[4] ? 11'd16 : word_room[3] ? 11'd8 : word_room[2] ? 11'd4
                    : word_room[1] ? 11'd2 : 11'd0;

  // next state
  logic move_begin, move_turn, move_restart, record, third_begin, third_drop;
  logic proportional_begin;
  logic [10:0] begin_step;

  always_comb begin
    state_next          = state;
    job_next            = job;
    word_next           = word;
    fraction_next       = fraction;
    limit_next          = limit;
    step_faster_next    = step_faster;
    step_slower_next    = step_slower;
    faster_change       = KEPT;
    slower_change       = KEPT;
    cap_faster_next     = cap_faster;
    cap_slower_next     = cap_slower;
    valid_faster_next   = valid_faster;
    valid_slower_next   = valid_slower;
    count_faster_next   = count_faster;
    count_slower_next   = count_slower;
    proportional_next   = proportional;
    faster_next         = faster;
    recording_next      = recording;
    third_next          = third;
    origin_next         = origin;
    counter_next        = counter;
    start_code_next     = start_code;
    count_next          = count;
    sum_e_next          = sum_e;
    sum_ke_next         = sum_ke;
    turned_next         = turned;
    moves_next          = moves;
    saved_next          = saved;
    total_next          = total;
    difference_next     = difference;
    slope_faster_next   = slope_faster;
    slope_slower_next   = slope_slower;
    negative_next       = negative;
    pending_faster_next = pending_faster;
    divide_next         = 1'b0;
    dividend_next       = dividend;
    divisor_next        = divisor;
    busy_next           = busy;
    done_next           = 1'b0;
    fail_next           = fail;
    fail_cause_next     = fail_cause;
    kp_code_next        = kp_code;
    ki_code_next        = ki_code;
    g_p_next            = g_p;
    g_i_next            = g_i;
    move_begin          = 1'b0;
    move_turn           = 1'b0;
    move_restart        = 1'b0;
    record              = 1'b0;
    third_begin         = 1'b0;
    third_drop          = 1'b0;
    proportional_begin  = 1'b0;
    begin_step          = '0;

    // divider results
    if (divider_done) begin
      job_next = NONE;
      case (job)
        SLOPE: begin
          if (pending_faster)
            slope_faster_next = negative ? -signed_quotient : signed_quotient;
          else
            slope_slower_next = negative ? -signed_quotient : signed_quotient;
        end
        SHIFT: begin
          word_next     = word_moved;
          fraction_next = fraction_moved;
        end
        GAIN_INTEGRAL: begin
          g_i_next      = gain;
          dividend_next = KI_NUMERATOR + {19'd0, gain_125};
          divisor_next  = {gain_125, 1'b0};
          divide_next   = 1'b1;
          job_next      = KI;
        end
        KI: ki_code_next = gain;
        GAIN_PROPORTIONAL: begin
          g_p_next      = gain;
          dividend_next = KP_NUMERATOR + {19'd0, gain_125};
          divisor_next  = {gain_125, 1'b0};
          divide_next   = 1'b1;
          job_next      = KP;
        end
        KP: kp_code_next = kp_quotient;
        THIRD_SLOPE: begin
          if (pending_faster) begin
            slope_faster_next = third_slope;
            slope_slower_next = slower_moved;
          end else begin
            slope_slower_next = third_slope;
            slope_faster_next = faster_moved;
          end
        end
        default: ;
      endcase
    end

    case (state)
      IDLE: begin
        if (start) begin
          busy_next         = 1'b1;
          fail_next         = 1'b0;
          fail_cause_next   = '0;
          kp_code_next      = '0;
          ki_code_next      = '0;
          g_p_next          = '0;
          g_i_next          = '0;
          word_next         = word0;
          fraction_next     = fraction0;
          limit_next        = word_limit;
          proportional_next = 1'b0;
          saved_next        = 1'b0;
          step_faster_next  = INTEGRAL_STEP;
          faster_change     = FIRST;
          step_slower_next  = INTEGRAL_STEP;
          slower_change     = FIRST;
          cap_faster_next   = FREE;
          cap_slower_next   = FREE;
          valid_faster_next = 1'b0;
          valid_slower_next = 1'b0;
          turned_next       = 1'b0;
          moves_next        = '0;
          if (word_limit == 11'd0) begin
            fail_next       = 1'b1;
            fail_cause_next = FLAT;
            state_next      = FINISH;
          end else begin
            move_begin = 1'b1;
          end
        end
      end

      MOVE: begin
        if (counter < 7'(SETTLE_CYCLES)) begin
          counter_next = counter + 7'd1;
        end else if (counter == 7'(SETTLE_CYCLES + RAMP_CYCLES)) begin
          // out of time
          if (!recording) begin
            move_turn = 1'b1;
          end else if (count >= 7'(LEAST_CYCLES)) begin
            record = 1'b1;
            if (!other_valid) begin
              // The ramp ran out of time short of the far end, so it carries on there
              // unrecorded and the next ramp starts from an end.
              recording_next = 1'b0;
              move_restart   = 1'b1;
            end
          end else if (third) begin
            third_drop = 1'b1;
          end else if (!turned) begin
            turned_next = 1'b1;
            move_turn   = 1'b1;
          end else begin
            fail_next       = 1'b1;
            fail_cause_next = FLAT;
            state_next      = FINISH;
          end
        end else if (side != NOWHERE && side != origin) begin
          // arrived at an end
          if (third && count < 7'(LEAST_CYCLES)) begin
            third_drop = 1'b1;
          end else if (!recording || (origin == NOWHERE && count < 7'(LEAST_CYCLES))) begin
            move_turn = 1'b1;
          end else if (count < 7'(LEAST_CYCLES)) begin
            if (saved) begin
              state_next = DECIDE;
            end else if (step == step_least) begin
              fail_next       = 1'b1;
              fail_cause_next = STEEP;
              state_next      = FINISH;
            end else begin
              turned_next = 1'b0;
              moves_next  = '0;
              if (faster) begin
                step_faster_next  = faster_halved;
                faster_change     = HALVED;
                cap_faster_next   = STEEP_CAP;
                valid_faster_next = 1'b0;
              end else begin
                step_slower_next  = slower_halved;
                slower_change     = HALVED;
                cap_slower_next   = STEEP_CAP;
                valid_slower_next = 1'b0;
              end
              if (other >= step && other > step_least) begin
                if (faster) begin
                  step_slower_next  = slower_halved;
                  slower_change     = HALVED;
                  cap_slower_next   = (cap_slower == STEEP_CAP) ? STEEP_CAP : HELD;
                  valid_slower_next = 1'b0;
                end else begin
                  step_faster_next  = faster_halved;
                  faster_change     = HALVED;
                  cap_faster_next   = (cap_faster == STEEP_CAP) ? STEEP_CAP : HELD;
                  valid_faster_next = 1'b0;
                end
              end
              move_turn = 1'b1;
            end
          end else begin
            record    = 1'b1;
            move_turn = !other_valid;
          end
        end else begin
          if (side != NOWHERE) begin
            // The phase is still at, or flickering back to, the end it started from
            count_next  = '0;
            sum_e_next  = '0;
            sum_ke_next = '0;
          end else begin
            sum_e_next  = sum_e_added;
            sum_ke_next = sum_ke_added;
            count_next  = count + 7'd1;
          end
          if (counter == 7'(SETTLE_CYCLES))
            start_code_next = error;
          counter_next = counter + 7'd1;

          // early look at the step
          if (counter == 7'(SETTLE_CYCLES + FLAT_CYCLES) && !valid) begin
            if (grow && step < limit) begin
              // The other step follows while both are free, to keep the two equal
              turned_next    = 1'b0;
              moves_next     = '0;
              recording_next = 1'b0;
              saved_next     = 1'b0;
              move_restart   = 1'b1;
              if (faster || follow) begin
                step_faster_next  = faster_doubled;
                faster_change     = DOUBLED;
                cap_faster_next   = FREE;
                valid_faster_next = 1'b0;
              end
              if (!faster || follow) begin
                step_slower_next  = slower_doubled;
                slower_change     = DOUBLED;
                cap_slower_next   = FREE;
                valid_slower_next = 1'b0;
              end
            end else if (side != NOWHERE && !turned) begin
              // Still at the end it started from with no larger step to try: the DAC may be
              // the wrong way round, so we try the other direction before the phase runs far
              // outside the range.
              turned_next = 1'b1;
              move_turn   = 1'b1;
            end
          end
        end
      end

      WAIT: begin
        if (job_next == NONE)
          state_next = DECIDE;
      end

      DECIDE: begin
        saved_next = 1'b0;
        third_next = 1'b0;
        if (difference_magnitude < ENOUGH && !saved && double_faster && double_slower) begin
          saved_next        = 1'b1;
          total_next        = chosen_total;
          difference_next   = chosen_difference;
          turned_next       = 1'b0;
          moves_next        = '0;
          step_faster_next  = faster_doubled;
          faster_change     = DOUBLED;
          step_slower_next  = slower_doubled;
          slower_change     = DOUBLED;
          cap_faster_next   = FREE;
          cap_slower_next   = FREE;
          valid_faster_next = 1'b0;
          valid_slower_next = 1'b0;
          move_begin        = 1'b1;
        end else if (difference_magnitude < FLOOR) begin
          fail_next       = 1'b1;
          fail_cause_next = FLAT;
          state_next      = FINISH;
        end else if (difference_negative) begin
          fail_next       = 1'b1;
          fail_cause_next = WRONG_SIGN;
          state_next      = FINISH;
        end else if (proportional) begin
          dividend_next = gain_dividend;
          divisor_next  = gain_divisor;
          divide_next   = 1'b1;
          job_next      = GAIN_PROPORTIONAL;
          state_next    = FINISH;
        end else if (saved) begin
          // slopes of a step given up, so the lock word is left as it is
          dividend_next      = gain_dividend;
          divisor_next       = gain_divisor;
          proportional_begin = 1'b1;
          begin_step         = first_proportional;
        end else begin
          total_next      = chosen_total;
          difference_next = chosen_difference;
          dividend_next   = shift_dividend;
          divisor_next    = shift_divisor;
          negative_next   = drift_negative;
          divide_next     = 1'b1;
          job_next        = SHIFT;
          state_next      = CORRECT;
        end
      end

      CORRECT: begin
        if (job_next == NONE) begin
          dividend_next      = held_gain_dividend;
          divisor_next       = held_gain_divisor;
          proportional_begin = 1'b1;
          begin_step         = held_first_proportional;
        end
      end

      FINISH: begin
        if (job_next == NONE) begin
          busy_next  = 1'b0;
          done_next  = 1'b1;
          state_next = IDLE;
          if (fail) begin
            kp_code_next = '0;
            ki_code_next = '0;
          end
        end
      end

      default: state_next = IDLE;
    endcase

    // slope of the ramp just made, then the third ramp once a pair is complete, and the wait for
    // the third slope
    if (record) begin
      dividend_next       = slope_dividend;
      divisor_next        = slope_divisor;
      divide_next         = 1'b1;
      job_next            = SLOPE;
      negative_next       = numerator_negative;
      pending_faster_next = faster;
      if (faster) begin
        valid_faster_next = 1'b1;
        count_faster_next = count;
      end else begin
        valid_slower_next = 1'b1;
        count_slower_next = count;
      end
      if (third)
        job_next = THIRD_SLOPE;
      if (other_valid) begin
        saved_next = 1'b0;
        if (third)
          state_next = WAIT;
        else
          third_begin = 1'b1;
      end
    end

    // A third ramp that crosses or runs out of time in fewer than LEAST_CYCLES is dropped, and the
    // pair is used as it is.
    if (third_drop) begin
      third_next = 1'b0;
      state_next = WAIT;
    end

    // proportional DAC's turn
    if (proportional_begin) begin
      divide_next       = 1'b1;
      job_next          = GAIN_INTEGRAL;
      proportional_next = 1'b1;
      limit_next        = PROPORTIONAL_LIMIT;
      step_faster_next  = begin_step;
      faster_change     = BEGUN;
      step_slower_next  = begin_step;
      slower_change     = BEGUN;
      cap_faster_next   = FREE;
      cap_slower_next   = FREE;
      valid_faster_next = 1'b0;
      valid_slower_next = 1'b0;
      turned_next       = 1'b0;
      moves_next        = '0;
      move_begin        = 1'b1;
    end

    // moves
    if (move_begin) begin
      state_next     = MOVE;
      origin_next    = side;
      recording_next = side != NOWHERE;
      faster_next    = (side != NOWHERE) ? side == TOP : error_negative;
      move_restart   = 1'b1;
    end
    if (move_turn) begin
      if (moves_next == 3'(MOVE_LIMIT)) begin
        fail_next       = 1'b1;
        fail_cause_next = FLAT;
        state_next      = FINISH;
      end else begin
        moves_next     = moves_next + 3'd1;
        state_next     = MOVE;
        origin_next    = side;
        recording_next = 1'b1;
        faster_next    = !faster_next;
        move_restart   = 1'b1;
      end
    end
    if (third_begin) begin
      third_next     = 1'b1;
      state_next     = MOVE;
      origin_next    = side;
      recording_next = 1'b1;
      faster_next    = !faster;
      move_restart   = 1'b1;
    end
    if (move_restart) begin
      counter_next = '0;
      count_next   = '0;
      sum_e_next   = '0;
      sum_ke_next  = '0;
    end
  end

  // DAC settings, from the next state, with the lock word's fraction dithered onto the whole code.
  // The offset that the next state holds is one of nine known before the error, so the dithered
  // code is computed for each, and the change the next state makes to the step picks one. A step
  // begun for the proportional DAC gives no offset here.
  localparam int LANDINGS = 9;

  logic                moving;
  logic                offset_faster, offset_slower;
  logic signed [11:0]  offsets [LANDINGS];
  logic [LANDINGS-1:0] landing;
  logic [15:0]         landed_dither [LANDINGS];
  logic [9:0]          landed_word [LANDINGS];
  logic [15:0]         dither_landed;
  logic [9:0]          word_landed;
  logic [10:0]         step_held;

  assign moving        = state_next == MOVE;
  assign offset_faster = moving && !proportional_next && faster_next;
  assign offset_slower = moving && !proportional_next && !faster_next;

  assign offsets[0] = 12'sd0;
  assign offsets[1] = $signed({1'b0, step_faster});
  assign offsets[2] = $signed({1'b0, faster_halved});
  assign offsets[3] = $signed({1'b0, faster_doubled});
  assign offsets[4] = $signed({1'b0, INTEGRAL_STEP});
  assign offsets[5] = -$signed({1'b0, step_slower});
  assign offsets[6] = -$signed({1'b0, slower_halved});
  assign offsets[7] = -$signed({1'b0, slower_doubled});
  assign offsets[8] = -$signed({1'b0, INTEGRAL_STEP});

  assign landing[0] = !offset_faster && !offset_slower;
  assign landing[1] = offset_faster && faster_change == KEPT;
  assign landing[2] = offset_faster && faster_change == HALVED;
  assign landing[3] = offset_faster && faster_change == DOUBLED;
  assign landing[4] = offset_faster && faster_change == FIRST;
  assign landing[5] = offset_slower && slower_change == KEPT;
  assign landing[6] = offset_slower && slower_change == HALVED;
  assign landing[7] = offset_slower && slower_change == DOUBLED;
  assign landing[8] = offset_slower && slower_change == FIRST;

  for (genvar index = 0; index < LANDINGS; index++) begin : landings
    logic [26:0] target;
    logic [16:0] dither_total;
    logic [10:0] whole;

    assign target       = {1'b0, word_next, fraction_next} + {offsets[index], 15'd0};
    assign dither_total = ((state == IDLE) ? 17'h08000 : {1'b0, dither}) + {1'b0, target[15:0]};
    assign whole        = {1'b0, target[25:16]} + {10'd0, dither_total[16]};

    assign landed_dither[index] = dither_total[15:0];
    assign landed_word[index]   = whole[10] ? 10'd1023 : whole[9:0];
  end

  // one landing, one-hot
  always_comb begin
    dither_landed = '0;
    word_landed   = '0;
    for (int index = 0; index < LANDINGS; index++) begin
      dither_landed |= {16{landing[index]}} & landed_dither[index];
      word_landed   |= {10{landing[index]}} & landed_word[index];
    end
  end

  assign step_held = faster_next ? step_faster_next : step_slower_next;

  assign dither_next    = (state_next == IDLE) ? dither : dither_landed;
  assign hold_word_next = (state_next == IDLE) ? word0 : word_landed;
  assign hold_p_next    = (moving && proportional_next) ? {faster_next, step_held[6:1]} : '0;

  assign next_busy   = rst_n && busy_next;
  assign next_hold_p = rst_n ? hold_p_next : '0;

  // registers
  always_ff @(posedge clock) begin
    if (!rst_n) begin
      state          <= IDLE;
      job            <= NONE;
      word           <= '0;
      fraction       <= '0;
      dither         <= '0;
      limit          <= '0;
      step_faster    <= '0;
      step_slower    <= '0;
      cap_faster     <= FREE;
      cap_slower     <= FREE;
      valid_faster   <= 1'b0;
      valid_slower   <= 1'b0;
      count_faster   <= '0;
      count_slower   <= '0;
      proportional   <= 1'b0;
      faster         <= 1'b0;
      recording      <= 1'b0;
      third          <= 1'b0;
      origin         <= NOWHERE;
      counter        <= '0;
      start_code     <= '0;
      count          <= '0;
      sum_e          <= '0;
      sum_ke         <= '0;
      turned         <= 1'b0;
      moves          <= '0;
      saved          <= 1'b0;
      total          <= '0;
      difference     <= '0;
      slope_faster   <= '0;
      slope_slower   <= '0;
      negative       <= 1'b0;
      pending_faster <= 1'b0;
      divide         <= 1'b0;
      dividend       <= '0;
      divisor        <= '0;
      busy           <= 1'b0;
      done           <= 1'b0;
      fail           <= 1'b0;
      fail_cause     <= '0;
      hold_word      <= '0;
      hold_p         <= '0;
      kp_code        <= '0;
      ki_code        <= '0;
      g_p            <= '0;
      g_i            <= '0;
    end else begin
      state          <= state_next;
      job            <= job_next;
      word           <= word_next;
      fraction       <= fraction_next;
      dither         <= dither_next;
      limit          <= limit_next;
      step_faster    <= step_faster_next;
      step_slower    <= step_slower_next;
      cap_faster     <= cap_faster_next;
      cap_slower     <= cap_slower_next;
      valid_faster   <= valid_faster_next;
      valid_slower   <= valid_slower_next;
      count_faster   <= count_faster_next;
      count_slower   <= count_slower_next;
      proportional   <= proportional_next;
      faster         <= faster_next;
      recording      <= recording_next;
      third          <= third_next;
      origin         <= origin_next;
      counter        <= counter_next;
      start_code     <= start_code_next;
      count          <= count_next;
      sum_e          <= sum_e_next;
      sum_ke         <= sum_ke_next;
      turned         <= turned_next;
      moves          <= moves_next;
      saved          <= saved_next;
      total          <= total_next;
      difference     <= difference_next;
      slope_faster   <= slope_faster_next;
      slope_slower   <= slope_slower_next;
      negative       <= negative_next;
      pending_faster <= pending_faster_next;
      divide         <= divide_next;
      dividend       <= dividend_next;
      divisor        <= divisor_next;
      busy           <= busy_next;
      done           <= done_next;
      fail           <= fail_next;
      fail_cause     <= fail_cause_next;
      hold_word      <= hold_word_next;
      hold_p         <= hold_p_next;
      kp_code        <= kp_code_next;
      ki_code        <= ki_code_next;
      g_p            <= g_p_next;
      g_i            <= g_i_next;
    end
  end

endmodule
