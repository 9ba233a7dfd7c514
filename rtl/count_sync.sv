// Two-flop synchroniser for the prescaler's Gray count, then a registered conversion to binary.
module count_sync (
  input  logic        clock,
  input  logic        rst_n,
  input  logic [11:0] count_gray,
  output logic [11:0] count
);

  logic [11:0] capture;
  logic [11:0] stable;
  logic [11:0] binary;

  // Gray to binary
  always_comb begin
    binary = stable;
    for (int shift = 1; shift < 12; shift++)
      binary = binary ^ (stable >> shift);
  end

  always_ff @(posedge clock) begin
    if (!rst_n) begin
      capture <= '0;
      stable  <= '0;
      count   <= '0;
    end else begin
      capture <= count_gray;
      stable  <= capture;
      count   <= binary;
    end
  end

endmodule
