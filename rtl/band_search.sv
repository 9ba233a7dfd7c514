// Binary search of the band by frequency count, with the integral word held at mid code by the
// sequencer. Each trial drives its band and a one-cycle measure_start from the same edge and then
// waits for freq_count's done, so a trial takes 70 REF cycles and the search 280 from the edge that
// samples start to done (350 when every trial is slow and band 0 is measured as well). We keep the
// slowest band found at or above target (low) and the fastest found below it (upper), each with its
// distance, and end on the nearer of the two. A start restarts the search at any time. next_band is
// the band that this edge registers, its reset included, so that dpll_logic registers the DAC's band
// from it at the same edge.
module band_search (
  input  logic        clock,
  input  logic        rst_n,
  input  logic        start,
  // unused, because freq_count compares with target, and kept so that both searches match
  input  logic [8:0]  target,
  input  logic        measure_done,
  input  logic        measure_faster,
  input  logic [11:0] measure_distance,
  output logic        measure_start,
  output logic [3:0]  band,
  output logic [3:0]  next_band,
  output logic        busy,
  output logic        done
);

  logic [3:0]  low;
  logic        low_measured;
  logic [11:0] low_distance;
  logic [4:0]  upper;
  logic [11:0] upper_distance;
  logic [3:0]  step;

  logic        result;
  logic [3:0]  low_next;
  logic        low_measured_next;
  logic [11:0] low_distance_next;
  logic [4:0]  upper_next;
  logic [11:0] upper_distance_next;
  logic [3:0]  step_next;
  logic        more;
  logic [3:0]  chosen;

  // Ignore a done in the cycle after measure_start, because it comes from a measurement that this
  // start has cut short
  assign result = busy && !measure_start && measure_done;

  // trial outcome, band 0 always as low
  always_comb begin
    low_next            = low;
    low_measured_next   = low_measured;
    low_distance_next   = low_distance;
    upper_next          = upper;
    upper_distance_next = upper_distance;
    if (measure_faster || step == 4'd0) begin
      low_next          = band;
      low_measured_next = 1'b1;
      low_distance_next = measure_distance;
    end else begin
      upper_next          = {1'b0, band};
      upper_distance_next = measure_distance;
    end
  end

  // next trial or the nearer band
  assign step_next = step >> 1;
  assign more      = step_next != 4'd0 || !low_measured_next;
  assign chosen    = (!upper_next[4] && upper_distance_next < low_distance_next) ? upper_next[3:0] : low_next;

  always_comb begin
    if (!rst_n || start)
      next_band = 4'd8;
    else if (result)
      next_band = more ? low_next | step_next : chosen;
    else
      next_band = band;
  end

  always_ff @(posedge clock) begin
    band <= next_band;
    if (!rst_n) begin
      measure_start  <= 1'b0;
      busy           <= 1'b0;
      done           <= 1'b0;
      low            <= '0;
      low_measured   <= 1'b0;
      low_distance   <= '0;
      upper          <= 5'd16;
      upper_distance <= '0;
      step           <= '0;
    end else if (start) begin
      measure_start  <= 1'b1;
      busy           <= 1'b1;
      done           <= 1'b0;
      low            <= '0;
      low_measured   <= 1'b0;
      low_distance   <= '0;
      upper          <= 5'd16;
      upper_distance <= '0;
      step           <= 4'd8;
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
          measure_start <= 1'b1;
        end else begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

endmodule
