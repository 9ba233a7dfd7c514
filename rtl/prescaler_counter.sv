// Free-running count of prescaler output cycles modulo 16 in Gray code, for the REF-domain
// synchroniser, which extends it to the full count.
module prescaler_counter (
  input  logic       clock,
  input  logic       rst_n,
  output logic [3:0] count_gray
);

  // The code counts in Gray directly, with a flop for the parity of the count, so that every
  // next bit is its own flop XORed with an AND of at most three others within the 333 ps.
  logic parity;

  // Reset is asynchronous because this clock stops whenever the ring does. Every Gray bit comes
  // straight from its own flop, so REF can catch at most one bit in flight.
  always_ff @(posedge clock or negedge rst_n) begin
    if (!rst_n) begin
      parity     <= 1'b0;
      count_gray <= '0;
    end else begin
      parity        <= ~parity;
      count_gray[0] <= count_gray[0] ^ ~parity;
      count_gray[1] <= count_gray[1] ^ (parity & count_gray[0]);
      count_gray[2] <= count_gray[2] ^ (parity & count_gray[1] & ~count_gray[0]);
      count_gray[3] <= count_gray[3] ^ (parity & ~count_gray[1] & ~count_gray[0]);
    end
  end

endmodule
