// TDC thermometer to signed phase error, and the same code one-hot for loop_core's selection.
// We count ones rather than look for the first zero, so a bubble anywhere in the line moves the
// result by at most its own size. The word is trusted only when q0 is set and q15 is clear: DIV's
// falling edge entering the far end of the line can set q15 on a code that looks valid, and a line
// that DIV never reached reads q0 clear. Both fall back to the lead/lag latch, which gives the end
// code of the right sign anywhere in the reference period. select[k] is set for the error k - 8.
module tdc_decode (
  input  logic [15:0]       q,
  input  logic              lead,
  output logic signed [4:0] error,
  output logic [16:0]       select
);

  logic [1:0] pairs [8];
  logic [2:0] quads [4];
  logic [3:0] octets [2];
  logic [4:0] ones;
  logic       in_range;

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

  // In range, ones is 1 to 15, so the end codes come only from the latch
  always_comb begin
    select     = '0;
    select[0]  = !in_range && lead;
    select[16] = !in_range && !lead;
    for (int k = 1; k < 16; k++)
      select[k] = in_range && ones == 5'(16 - k);
  end

endmodule
