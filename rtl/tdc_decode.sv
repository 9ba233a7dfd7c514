// TDC thermometer to signed phase error.
// We count ones rather than look for the first zero, so a bubble anywhere in the line moves the
// result by at most its own size. The word is trusted only when q0 is set and q15 is clear: DIV's
// falling edge entering the far end of the line can set q15 on a code that looks valid, and a line
// that DIV never reached reads q0 clear. Both fall back to the lead/lag latch, which gives the end
// code of the right sign anywhere in the reference period.
module tdc_decode (
  input  logic [15:0]       q,
  input  logic              lead,
  output logic signed [4:0] error
);

  logic [4:0] ones;
  logic       in_range;

  always_comb begin
    ones = '0;
    for (int i = 0; i < 16; i++)
      ones = ones + {4'd0, q[i]};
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

endmodule
