// Two-flop synchroniser for the prescaler's Gray count modulo 16, then a registered extension to
// the full 12-bit count.
// The prescaler's output runs at most at 3 GHz, 12 cycles of the 250 MHz REF, and a sample can
// miss at most the one bit in flight, so two readings a REF cycle apart differ by 0 to 13 cycles.
// That is inside the counter's 16, so the new low bits below the old ones mean exactly one wrap.
module count_sync (
  input  logic        clock,
  input  logic        rst_n,
  input  logic [3:0]  count_gray,
  output logic [11:0] count
);

  logic [3:0] capture;
  logic [3:0] stable;
  logic [3:0] low;

  // Gray to binary
  always_comb begin
    low = stable;
    for (int shift = 1; shift < 4; shift++)
      low = low ^ (stable >> shift);
  end

  always_ff @(posedge clock) begin
    if (!rst_n) begin
      capture <= '0;
      stable  <= '0;
      count   <= '0;
    end else begin
      capture <= count_gray;
      stable  <= capture;
      count   <= {count[11:4] + 8'(low < count[3:0]), low};
    end
  end

endmodule
