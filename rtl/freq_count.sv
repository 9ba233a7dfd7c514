// Counts prescaler cycles over a window of 64 REF cycles and compares the result with the target.
// The edge that samples start clears the timer, and any measurement under way is dropped. Four
// edges later we take count as the first reading, which covers the synchroniser's three edges and
// lets the ring settle after the band or code that changed with start. The second reading comes
// 64 edges after the first, and measured, faster and distance are registered with it together
// with a one-cycle done pulse, and they hold until the next result.
module freq_count (
  input  logic        clock,
  input  logic        rst_n,
  input  logic        start,
  input  logic [11:0] count,
  input  logic [8:0]  target,
  output logic        busy,
  output logic        done,
  output logic [11:0] measured,
  output logic        faster,
  output logic [11:0] distance
);

  localparam int SETTLE = 4;
  localparam int WINDOW = 64;

  logic [6:0]  timer;
  logic [11:0] first;
  logic [11:0] difference;
  logic        at_or_above;

  // result of the window, modulo 4096
  assign difference  = count - first;
  assign at_or_above = difference >= 12'(target);

  always_ff @(posedge clock) begin
    if (!rst_n) begin
      busy     <= 1'b0;
      done     <= 1'b0;
      timer    <= '0;
      first    <= '0;
      measured <= '0;
      faster   <= 1'b0;
      distance <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        busy  <= 1'b1;
        timer <= '0;
      end else if (busy) begin
        timer <= timer + 7'd1;
        if (timer == 7'(SETTLE - 1))
          first <= count;
        if (timer == 7'(SETTLE + WINDOW - 1)) begin
          busy     <= 1'b0;
          done     <= 1'b1;
          measured <= difference;
          faster   <= at_or_above;
          distance <= at_or_above ? difference - 12'(target) : 12'(target) - difference;
        end
      end
    end
  end

endmodule
