// Proportional-integral filter from the TDC error to the two DAC paths, as next values only.
// The proportional path rounds Kp*e to the nearest LSB as the sign-magnitude p, where a positive e
// (DIV late) sets p6 to remove load. The integral word has 10 integer and 16 fraction bits, grows
// with a positive e and saturates at both ends. The sigma-delta takes, at the same edge, the next
// integral word plus, in gear, the part of Kp*e that p could not hold, which is never accumulated.
// level_sum is that sum before its saturation, which loop_core applies. Reset loads the integral
// preset and clears p.
module loop_filter #(
  // One integral LSB (0.05% of f) is about 16 proportional LSBs (30 ppm) at 6 GHz
  parameter int PROPORTIONAL_SHIFT = 4
) (
  input  logic               rst_n,
  input  logic signed [4:0]  error,
  input  logic [7:0]         kp,
  input  logic [15:0]        ki,
  input  logic [25:0]        integral_preset,
  input  logic               gear,
  input  logic [25:0]        integral,
  output logic [6:0]         next_p,
  output logic [25:0]        next_integral,
  output logic signed [27:0] level_sum
);

  localparam logic [25:0] FULL = '1;
  localparam int PROPORTIONAL_MAX = 63;

  logic [9:0]         kp_gain;
  logic [19:0]        ki_gain;
  logic [3:0]         magnitude;
  logic [13:0]        product;
  logic [9:0]         rounded;
  logic [5:0]         p_magnitude;
  logic [13:0]        excess;
  logic signed [27:0] step;
  logic signed [27:0] sum;
  logic [25:0]        integral_next;
  logic signed [27:0] excess_step;

  // gear
  assign kp_gain = gear ? {kp, 2'b00} : {2'b00, kp};
  assign ki_gain = gear ? {ki, 4'b0000} : {4'b0000, ki};

  // proportional path
  assign magnitude = error[4] ? 4'(-error) : 4'(error);
  assign product   = kp_gain * magnitude;
  assign rounded   = 10'((product + 14'd8) >> 4);
  assign p_magnitude = (rounded > 10'(PROPORTIONAL_MAX)) ? 6'(PROPORTIONAL_MAX) : rounded[5:0];

  // gear overflow into the integral DAC word
  assign excess = (gear && product > 14'(PROPORTIONAL_MAX * 16)) ? product - 14'(PROPORTIONAL_MAX * 16) : '0;
  assign excess_step = error[4] ? -(28'(excess) <<< (12 - PROPORTIONAL_SHIFT))
                                :  (28'(excess) <<< (12 - PROPORTIONAL_SHIFT));

  // integral path
  assign step = $signed({8'd0, ki_gain}) * 28'(error);
  assign sum  = $signed({2'b00, integral}) + step;

  assign integral_next = (sum < 0) ? '0 : (sum > $signed({2'b00, FULL})) ? FULL : sum[25:0];

  // The excess has the sign of the step, so one saturation after both gives the same level as
  // saturating the integral first, and the three terms can go into one carry-save sum.
  assign level_sum = $signed({2'b00, integral}) + step + excess_step;

  assign next_p        = rst_n ? {~error[4] && p_magnitude != 0, p_magnitude} : '0;
  assign next_integral = !rst_n ? integral_preset : integral_next;

endmodule
