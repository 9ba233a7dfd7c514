// Loop filter datapath: TDC decode, PI filter and sigma-delta, clocked by REF's rising edge.
// The TDC retimes its word on REF's falling edge, so q and lead reach these registers in half a
// period, and sample n sets both DAC codes at REF rise n+1 (Design review, R4). The error takes
// only 17 values and everything else the filter reads is registered, so we compute the next
// registers for every code from the rising edge and only decode q and pick one after the falling
// edge. Reset is synchronous and active low. It loads the integral preset and clears p. next_p is
// the p that this edge registers, for dpll_logic's own p register, and select is the decoded code
// one-hot for the trim.
module loop_core (
  input  logic              clock,
  input  logic              rst_n,
  input  logic [15:0]       q,
  input  logic              lead,
  input  logic [7:0]        kp,
  input  logic [15:0]       ki,
  input  logic [25:0]       integral_preset,
  input  logic              gear,
  output logic [30:0]       i_u,
  output logic [4:0]        i_b,
  output logic [6:0]        p,
  output logic [6:0]        next_p,
  output logic [9:0]        word,
  output logic [25:0]       integral,
  output logic signed [4:0] error,
  output logic [16:0]       select
);

  localparam int CODES = 17;
  localparam logic [25:0] FULL = '1;

  logic [6:0]         candidate_p           [CODES];
  logic [25:0]        candidate_integral    [CODES];
  logic signed [27:0] level_sum             [CODES];
  logic [7:0]         candidate_accumulator [CODES];
  logic [9:0]         candidate_word        [CODES];
  logic [7:0]         accumulator;
  logic [7:0]         accumulator_low, accumulator_high;
  logic [9:0]         word_low, word_high, word_reset;
  logic [25:0]        integral_next;
  logic [7:0]         accumulator_next;
  logic [9:0]         word_next;
  logic [30:0]        unary_next;

  tdc_decode decode (
    .q      (q),
    .lead   (lead),
    .error  (error),
    .select (select)
  );

  // sigma-delta at the two ends of the level, and in reset
  sigma_delta low_end (
    .rst_n            (1'b1),
    .level            ('0),
    .accumulator      (accumulator),
    .next_accumulator (accumulator_low),
    .next_word        (word_low)
  );

  sigma_delta high_end (
    .rst_n            (1'b1),
    .level            (FULL[25:8]),
    .accumulator      (accumulator),
    .next_accumulator (accumulator_high),
    .next_word        (word_high)
  );

  sigma_delta preset (
    .rst_n            (1'b0),
    .level            (integral_preset[25:8]),
    .accumulator      (accumulator),
    .next_accumulator (),
    .next_word        (word_reset)
  );

  // Next registers for every error code, out of reset. The sigma-delta runs on the unsaturated
  // level beside its two ends, so the saturation only picks one of the three.
  for (genvar code = 0; code < CODES; code++) begin : candidates
    logic [7:0] accumulator_inside;
    logic [9:0] word_inside;

    loop_filter filter (
      .rst_n           (1'b1),
      .error           (5'(code - 8)),
      .kp              (kp),
      .ki              (ki),
      .integral_preset (integral_preset),
      .gear            (gear),
      .integral        (integral),
      .next_p          (candidate_p[code]),
      .next_integral   (candidate_integral[code]),
      .level_sum       (level_sum[code])
    );

    sigma_delta modulator (
      .rst_n            (1'b1),
      .level            (level_sum[code][25:8]),
      .accumulator      (accumulator),
      .next_accumulator (accumulator_inside),
      .next_word        (word_inside)
    );

    always_comb begin
      if (level_sum[code] < 0) begin
        candidate_accumulator[code] = accumulator_low;
        candidate_word[code]        = word_low;
      end else if (level_sum[code] > $signed({2'b00, FULL})) begin
        candidate_accumulator[code] = accumulator_high;
        candidate_word[code]        = word_high;
      end else begin
        candidate_accumulator[code] = accumulator_inside;
        candidate_word[code]        = word_inside;
      end
    end
  end

  // Selection by the decoded code, one-hot. Reset overrides it after the selection, so that a q
  // unknown in reset leaves the registers known.
  always_comb begin
    next_p           = '0;
    integral_next    = '0;
    accumulator_next = '0;
    word_next        = '0;
    for (int code = 0; code < CODES; code++) begin
      next_p           |= {7{select[code]}} & candidate_p[code];
      integral_next    |= {26{select[code]}} & candidate_integral[code];
      accumulator_next |= {8{select[code]}} & candidate_accumulator[code];
      word_next        |= {10{select[code]}} & candidate_word[code];
    end
    if (!rst_n) begin
      next_p           = '0;
      integral_next    = integral_preset;
      accumulator_next = '0;
      word_next        = word_reset;
    end
  end

  // unary decode of the five MSBs for the DAC switches
  always_comb begin
    for (int k = 0; k < 31; k++)
      unary_next[k] = word_next[9:5] > 5'(k);
  end

  always_ff @(posedge clock) begin
    integral    <= integral_next;
    p           <= next_p;
    accumulator <= accumulator_next;
    word        <= word_next;
    i_u         <= unary_next;
    i_b         <= word_next[4:0];
  end

endmodule
