// Binary search of the integral DAC's five unary bits by frequency count with the band fixed, where
// a code u stands for the whole integral code u*32 + 16. It shares band_search's handshake with
// freq_count, so the search takes 350 REF cycles from the edge that samples start to done (420 when
// every trial is fast and u = 0 is measured as well). We keep the highest code found not faster than
// target (low) and the lowest found faster (upper) and end on the nearer one. out_of_range is set
// when that code's distance exceeds target/32, as it does for a ring that cannot reach the target.
module freq_lock (
  input  logic        clock,
  input  logic        rst_n,
  input  logic        start,
  input  logic [8:0]  target,
  input  logic        measure_done,
  input  logic        measure_faster,
  input  logic [11:0] measure_distance,
  output logic        measure_start,
  output logic [4:0]  u,
  output logic        busy,
  output logic        done,
  output logic [11:0] distance,
  output logic        out_of_range
);

  logic [4:0]  low;
  logic        low_measured;
  logic [11:0] low_distance;
  logic [5:0]  upper;
  logic [11:0] upper_distance;
  logic [4:0]  step;

  logic        result;
  logic        not_faster;
  logic [4:0]  low_next;
  logic        low_measured_next;
  logic [11:0] low_distance_next;
  logic [5:0]  upper_next;
  logic [11:0] upper_distance_next;
  logic [4:0]  step_next;
  logic        more;
  logic        take_upper;
  logic [4:0]  chosen;
  logic [11:0] chosen_distance;

  // Ignore a done in the cycle after measure_start, because it comes from a measurement that this
  // start has cut short
  assign result     = busy && !measure_start && measure_done;
  assign not_faster = !measure_faster || measure_distance == 12'd0;

  // trial outcome, code 0 always as low
  always_comb begin
    low_next            = low;
    low_measured_next   = low_measured;
    low_distance_next   = low_distance;
    upper_next          = upper;
    upper_distance_next = upper_distance;
    if (not_faster || step == 5'd0) begin
      low_next          = u;
      low_measured_next = 1'b1;
      low_distance_next = measure_distance;
    end else begin
      upper_next          = {1'b0, u};
      upper_distance_next = measure_distance;
    end
  end

  // next trial or the nearer code
  assign step_next       = step >> 1;
  assign more            = step_next != 5'd0 || !low_measured_next;
  assign take_upper      = !upper_next[5] && upper_distance_next < low_distance_next;
  assign chosen          = take_upper ? upper_next[4:0] : low_next;
  assign chosen_distance = take_upper ? upper_distance_next : low_distance_next;

  always_ff @(posedge clock) begin
    if (!rst_n) begin
      measure_start  <= 1'b0;
      u              <= 5'd16;
      busy           <= 1'b0;
      done           <= 1'b0;
      distance       <= '0;
      out_of_range   <= 1'b0;
      low            <= '0;
      low_measured   <= 1'b0;
      low_distance   <= '0;
      upper          <= 6'd32;
      upper_distance <= '0;
      step           <= '0;
    end else if (start) begin
      measure_start  <= 1'b1;
      u              <= 5'd16;
      busy           <= 1'b1;
      done           <= 1'b0;
      low            <= '0;
      low_measured   <= 1'b0;
      low_distance   <= '0;
      upper          <= 6'd32;
      upper_distance <= '0;
      step           <= 5'd16;
    end else begin
      measure_start <= 1'b0;
      done          <= 1'b0;
      if (result) begin
        low            <= low_next;
        low_measured   <= low_measured_next;
        low_distance   <= low_distance_next;
        upper          <= upper_next;
        upper_distance <= upper_distance_next;
        step           <= step_next;
        if (more) begin
          u             <= low_next | step_next;
          measure_start <= 1'b1;
        end else begin
          u            <= chosen;
          busy         <= 1'b0;
          done         <= 1'b1;
          distance     <= chosen_distance;
          out_of_range <= {chosen_distance, 5'd0} > 17'(target);
        end
      end
    end
  end

endmodule
