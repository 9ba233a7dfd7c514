// TDC thermometer to signed phase error, and the same code one-hot for loop_core's selection.
// We count ones rather than look for the first zero, so a bubble anywhere in the line moves the
// result by at most its own size. The word is trusted only when q0 is set and q15 is clear: DIV's
// falling edge entering the far end of the line can set q15 on a code that looks valid, and a line
// that DIV never reached reads q0 clear. Both fall back to the lead/lag latch, which gives the end
// code of the right sign anywhere in the reference period. select[k] is set for the error k - 8.
// select comes from the taps sorted, ones first, by a Batcher network of AND and OR pairs, ten
// gates deep, because the adder tree that counts them takes twice as long and every register of
// the loop and the trim waits for select in REF's low half.
module tdc_decode (
  input  logic [15:0]       q,
  input  logic              lead,
  output logic signed [4:0] error,
  output logic [16:0]       select
);

  logic [1:0]  pairs [8];
  logic [2:0]  quads [4];
  logic [3:0]  octets [2];
  logic [4:0]  ones;
  logic        in_range;
  logic [15:0] sorted;

  // count of ones, as a tree
  always_comb begin
    for (int i = 0; i < 8; i++)
      pairs[i] = {1'b0, q[2 * i]} + {1'b0, q[2 * i + 1]};
    for (int i = 0; i < 4; i++)
      quads[i] = {1'b0, pairs[2 * i]} + {1'b0, pairs[2 * i + 1]};
    for (int i = 0; i < 2; i++)
      octets[i] = {1'b0, quads[2 * i]} + {1'b0, quads[2 * i + 1]};
    ones = {1'b0, octets[0]} + {1'b0, octets[1]};
  end

  assign in_range = q[0] & ~q[15];

  always_comb begin
    if (in_range)
      error = 5'sd8 - $signed(ones);
    else if (lead)
      error = -5'sd8;
    else
      error = 5'sd8;
  end

  // Batcher's odd-even merge sort of 16 inputs in 63 pairs, listed last first so that pair k is
  // bits 4k + 3 to 4k. Each pair leaves the OR at its first tap and the AND at its second, so
  // sorted[j] is set when at least j + 1 taps are.
  localparam int SWAPS = 63;
  localparam logic [4*SWAPS-1:0] FIRST = {
    4'd13, 4'd11, 4'd9, 4'd7, 4'd5, 4'd3, 4'd1, 4'd11, 4'd10, 4'd7, 4'd6, 4'd3, 4'd2, 4'd7,
    4'd6, 4'd5, 4'd4, 4'd7, 4'd6, 4'd5, 4'd4, 4'd3, 4'd2, 4'd1, 4'd0, 4'd13, 4'd11, 4'd9,
    4'd5, 4'd3, 4'd1, 4'd11, 4'd10, 4'd3, 4'd2, 4'd11, 4'd10, 4'd9, 4'd8, 4'd3, 4'd2, 4'd1,
    4'd0, 4'd13, 4'd9, 4'd5, 4'd1, 4'd13, 4'd12, 4'd9, 4'd8, 4'd5, 4'd4, 4'd1, 4'd0, 4'd14,
    4'd12, 4'd10, 4'd8, 4'd6, 4'd4, 4'd2, 4'd0
  };
  localparam logic [4*SWAPS-1:0] SECOND = {
    4'd14, 4'd12, 4'd10, 4'd8, 4'd6, 4'd4, 4'd2, 4'd13, 4'd12, 4'd9, 4'd8, 4'd5, 4'd4, 4'd11,
    4'd10, 4'd9, 4'd8, 4'd15, 4'd14, 4'd13, 4'd12, 4'd11, 4'd10, 4'd9, 4'd8, 4'd14, 4'd12,
    4'd10, 4'd6, 4'd4, 4'd2, 4'd13, 4'd12, 4'd5, 4'd4, 4'd15, 4'd14, 4'd13, 4'd12, 4'd7, 4'd6,
    4'd5, 4'd4, 4'd14, 4'd10, 4'd6, 4'd2, 4'd15, 4'd14, 4'd11, 4'd10, 4'd7, 4'd6, 4'd3, 4'd2,
    4'd15, 4'd13, 4'd11, 4'd9, 4'd7, 4'd5, 4'd3, 4'd1
  };

  for (genvar pair = 0; pair < SWAPS; pair++) begin : network
    localparam int FIRST_TAP  = int'(FIRST[4*pair +: 4]);
    localparam int SECOND_TAP = int'(SECOND[4*pair +: 4]);

    logic [15:0] taps_in, taps_out;

    if (pair == 0)
      assign taps_in = q;
    else
      assign taps_in = network[pair-1].taps_out;

    for (genvar tap = 0; tap < 16; tap++) begin : taps
      if (tap == FIRST_TAP)
        assign taps_out[tap] = taps_in[FIRST_TAP] | taps_in[SECOND_TAP];
      else if (tap == SECOND_TAP)
        assign taps_out[tap] = taps_in[FIRST_TAP] & taps_in[SECOND_TAP];
      else
        assign taps_out[tap] = taps_in[tap];
    end
  end

  assign sorted = network[SWAPS-1].taps_out;

  // In range, 1 to 15 taps are set, so the end codes come only from the latch
  always_comb begin
    select     = '0;
    select[0]  = !in_range && lead;
    select[16] = !in_range && !lead;
    for (int k = 1; k < 16; k++)
      select[k] = in_range && sorted[15 - k] && !sorted[16 - k];
  end

endmodule
