// Free-running count of prescaler output cycles, Gray coded for the REF-domain synchroniser.
module prescaler_counter (
  input  logic        clock,
  input  logic        rst_n,
  output logic [11:0] count_gray
);

  logic [11:0] count;
  logic [11:0] count_next;

  assign count_next = count + 12'd1;

  // Reset is asynchronous because this clock stops whenever the ring does. Every Gray bit comes
  // straight from its own flop, so REF can catch at most one bit in flight.
  always_ff @(posedge clock or negedge rst_n) begin
    if (!rst_n) begin
      count      <= '0;
      count_gray <= '0;
    end else begin
      count      <= count_next;
      count_gray <= count_next ^ (count_next >> 1);
    end
  end

endmodule
