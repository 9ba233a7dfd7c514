// The loop logic on REF: the loop filter and sigma-delta, the start-up sequencer with its frequency
// count, band search, frequency lock, gain trim and lock detection, and the register port.
// Whenever the loop is open, loop_core is held in reset with its integral preset set to the word
// that the search, the frequency lock, the trim or the sequencer wants, so the integral DAC always
// takes its code from the sigma-delta's registers. Every output to the analog side, and locked,
// comes straight from a flip-flop: the sigma-delta's, the register port's and the sequencer's own,
// or the band, p and locked registers here, which make their choice on the next values of the
// registers they choose between. A choice made after the flops could glitch at a change of state,
// and a glitch on a band bit switches up to 320 fF onto a ring node (failure note 63).
module dpll_logic (
  input  logic        clock,
  input  logic        rst_n,
  input  logic [15:0] q,
  input  logic        lead,
  input  logic [3:0]  count_gray,
  input  logic [4:0]  reg_address,
  input  logic [15:0] reg_write_data,
  input  logic        reg_write,
  output logic [15:0] reg_read_data,
  output logic [3:0]  band,
  output logic [30:0] i_u,
  output logic [4:0]  i_b,
  output logic [6:0]  p,
  output logic        bias_en,
  output logic [2:0]  m,
  output logic [1:0]  s,
  output logic        locked,
  output logic        cal_fail
);

  localparam logic [2:0] BAND_SEARCH = 3'd1;
  localparam logic [2:0] FREQ_LOCK   = 3'd2;
  localparam logic [2:0] TRIM        = 3'd4;
  localparam logic [2:0] TRACK       = 3'd5;
  localparam logic [9:0] MID_WORD    = 10'd512;

  // registers
  logic [4:0]  ratio;
  logic        ratio_changed;
  logic        restart;
  logic        trim_bypass;
  logic        band_override_enable;
  logic [3:0]  band_override;
  logic        word_override_enable;
  logic [9:0]  word_override;
  logic [7:0]  kp;
  logic [15:0] ki;
  logic [15:0] bias_wait;

  // sequencer
  logic [2:0]  state;
  logic [2:0]  next_state;
  logic [3:0]  next_held_band;
  logic        loop_run;
  logic        gear;
  logic [7:0]  loop_kp;
  logic [15:0] loop_ki;
  logic [9:0]  preset_word;
  logic [15:0] preset_fraction;
  logic        search_start;
  logic        lock_start;
  logic        lock_preset;
  logic        trim_start;
  logic        lock_enable;
  logic [1:0]  attempts;
  logic [1:0]  cal_cause;

  // frequency count and searches
  logic [11:0] count;
  logic [8:0]  target;
  logic        measure_busy;
  logic        measure_done;
  logic [11:0] measured;
  logic        measure_faster;
  logic [11:0] measure_distance;
  logic        search_rst_n;
  logic        search_measure;
  logic [3:0]  search_band;
  logic [3:0]  next_search_band;
  logic        search_busy;
  logic        search_done;
  logic        lock_rst_n;
  logic        lock_measure;
  logic [4:0]  lock_u;
  logic        lock_busy;
  logic        lock_done;
  logic [11:0] lock_distance;
  logic        lock_out_of_range;

  // trim
  logic        trim_rst_n;
  logic        trim_busy;
  logic        next_trim_busy;
  logic        trim_done;
  logic        trim_fail;
  logic [9:0]  hold_word;
  logic [6:0]  next_hold_p;
  logic [7:0]  kp_code;
  logic [15:0] ki_code;
  logic [15:0] g_p;
  logic [15:0] g_i;
  logic [1:0]  trim_cause;

  // loop
  logic              core_rst_n;
  logic [25:0]       integral_preset;
  logic [6:0]        next_core_p;
  logic [9:0]        word;
  logic [25:0]       integral;
  logic signed [4:0] error;
  logic [16:0]       error_select;
  logic              lock_found;
  logic              next_lock_found;
  logic              lost;

  regs registers (
    .clock                (clock),
    .rst_n                (rst_n),
    .address              (reg_address),
    .write_data           (reg_write_data),
    .write                (reg_write),
    .read_data            (reg_read_data),
    .state                (state),
    .locked               (locked),
    .cal_fail             (cal_fail),
    .cal_cause            (cal_cause),
    .attempts             (attempts),
    .band                 (band),
    .word                 (integral[25:16]),
    .g_p                  (g_p),
    .g_i                  (g_i),
    .kp_code              (kp_code),
    .ki_code              (ki_code),
    .measured             (measured),
    .ratio                (ratio),
    .m                    (m),
    .s                    (s),
    .ratio_changed        (ratio_changed),
    .restart              (restart),
    .trim_bypass          (trim_bypass),
    .band_override_enable (band_override_enable),
    .band_override        (band_override),
    .word_override_enable (word_override_enable),
    .word_override        (word_override),
    .kp                   (kp),
    .ki                   (ki),
    .bias_wait            (bias_wait)
  );

  sequencer control (
    .clock                (clock),
    .rst_n                (rst_n),
    .bias_wait            (bias_wait),
    .ratio_changed        (ratio_changed),
    .restart              (restart),
    .trim_bypass          (trim_bypass),
    .band_override_enable (band_override_enable),
    .band_override        (band_override),
    .word_override_enable (word_override_enable),
    .word_override        (word_override),
    .kp                   (kp),
    .ki                   (ki),
    .search_done          (search_done),
    .search_band          (search_band),
    .lock_done            (lock_done),
    .lock_u               (lock_u),
    .lock_out_of_range    (lock_out_of_range),
    .error                (error),
    .integral             (integral),
    .trim_done            (trim_done),
    .trim_fail            (trim_fail),
    .kp_code              (kp_code),
    .ki_code              (ki_code),
    .locked               (lock_found),
    .lost                 (lost),
    .state                (state),
    .next_state           (next_state),
    .bias_en              (bias_en),
    .loop_run             (loop_run),
    .gear                 (gear),
    .loop_kp              (loop_kp),
    .loop_ki              (loop_ki),
    .preset_word          (preset_word),
    .preset_fraction      (preset_fraction),
    .band                 (),
    .next_band            (next_held_band),
    .search_start         (search_start),
    .lock_start           (lock_start),
    .lock_preset          (lock_preset),
    .trim_start           (trim_start),
    .lock_enable          (lock_enable),
    .attempts             (attempts),
    .cal_fail             (cal_fail),
    .cal_cause            (cal_cause)
  );

  // frequency count, shared by both searches
  assign target = {m, 6'd0};

  count_sync synchroniser (
    .clock      (clock),
    .rst_n      (rst_n),
    .count_gray (count_gray),
    .count      (count)
  );

  freq_count counter (
    .clock    (clock),
    .rst_n    (rst_n),
    .start    (search_measure || lock_measure),
    .count    (count),
    .target   (target),
    .busy     (measure_busy),
    .done     (measure_done),
    .measured (measured),
    .faster   (measure_faster),
    .distance (measure_distance)
  );

  // Each search is held in reset outside its own state, so one abandoned by a restart can never
  // start a count that the other is waiting for
  assign search_rst_n = rst_n && state == BAND_SEARCH;
  assign lock_rst_n   = rst_n && state == FREQ_LOCK;

  band_search bands (
    .clock            (clock),
    .rst_n            (search_rst_n),
    .start            (search_start),
    .target           (target),
    .measure_done     (measure_done),
    .measure_faster   (measure_faster),
    .measure_distance (measure_distance),
    .measure_start    (search_measure),
    .band             (search_band),
    .next_band        (next_search_band),
    .busy             (search_busy),
    .done             (search_done)
  );

  freq_lock coarse (
    .clock            (clock),
    .rst_n            (lock_rst_n),
    .start            (lock_start),
    .target           (target),
    .measure_done     (measure_done),
    .measure_faster   (measure_faster),
    .measure_distance (measure_distance),
    .measure_start    (lock_measure),
    .u                (lock_u),
    .busy             (lock_busy),
    .done             (lock_done),
    .distance         (lock_distance),
    .out_of_range     (lock_out_of_range)
  );

  // A trim that a restart leaves running is reset, because it takes a start only when idle. A
  // finished trim keeps its results for TRACK and the registers.
  assign trim_rst_n = rst_n && !(trim_busy && state != TRIM);

  gain_trim trim (
    .clock       (clock),
    .rst_n       (trim_rst_n),
    .start       (trim_start),
    .error       (error),
    .select      (error_select),
    .word0       (preset_word),
    .fraction0   (preset_fraction),
    .busy        (trim_busy),
    .next_busy   (next_trim_busy),
    .done        (trim_done),
    .fail        (trim_fail),
    .hold_word   (hold_word),
    .hold_p      (),
    .next_hold_p (next_hold_p),
    .kp_code     (kp_code),
    .ki_code     (ki_code),
    .g_p         (g_p),
    .g_i         (g_i),
    .fail_cause  (trim_cause)
  );

  // The loop is open outside ACQUIRE and TRACK, with the preset that the state calls for. It is
  // mid code while rst_n is low, so the DAC words are known after one clock in reset.
  always_comb begin
    if (!rst_n)
      integral_preset = {MID_WORD, 16'd0};
    else if (lock_preset)
      integral_preset = {lock_u, 5'd16, 16'd0};
    else if (state == TRIM && trim_busy)
      integral_preset = {hold_word, 16'd0};
    else
      integral_preset = {preset_word, preset_fraction};
  end

  assign core_rst_n = rst_n && loop_run;

  loop_core core (
    .clock           (clock),
    .rst_n           (core_rst_n),
    .q               (q),
    .lead            (lead),
    .kp              (loop_kp),
    .ki              (loop_ki),
    .integral_preset (integral_preset),
    .gear            (gear),
    .i_u             (i_u),
    .i_b             (i_b),
    .p               (),
    .next_p          (next_core_p),
    .word            (word),
    .integral        (integral),
    .error           (error),
    .select          (error_select)
  );

  lock_detect detector (
    .clock       (clock),
    .rst_n       (rst_n),
    .enable      (lock_enable),
    .error       (error),
    .word        (integral[25:16]),
    .locked      (lock_found),
    .next_locked (next_lock_found),
    .lost        (lost)
  );

  // Outputs registered from the next values of the registers they are chosen between, reset
  // included, so each changes at the same edge as those registers and sample n still sets p at
  // REF rise n+1. lock_detect sees its enable fall one clock after the sequencer leaves TRACK on a
  // restart, so the lock it still holds then is not shown.
  always_ff @(posedge clock) begin
    band   <= (next_state == BAND_SEARCH) ? next_search_band : next_held_band;
    p      <= (next_state == TRIM && next_trim_busy) ? next_hold_p : next_core_p;
    locked <= next_lock_found && next_state == TRACK;
  end

endmodule
