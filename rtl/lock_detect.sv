// Lock and loss-of-lock detection on the TDC error and the whole integral word.
// While enabled, 64 cycles in a row with |e| <= 2 and the word clear of both ends set `locked`.
// Once locked, 16 end codes in a row (|e| = 8) or a word within 2% of an end (<= 20 or >= 1003)
// pulse `lost` for one cycle, clear `locked` and start the count to lock again. We report a loss
// only from the locked state, so a word that stays at its end gives one pulse and not a train.
// next_locked is the flag that this edge registers, reset included, for dpll_logic's locked.
module lock_detect (
  input  logic              clock,
  input  logic              rst_n,
  input  logic              enable,
  input  logic signed [4:0] error,
  input  logic [9:0]        word,
  output logic              locked,
  output logic              next_locked,
  output logic              lost
);

  localparam int QUIET_LIMIT = 2;
  localparam int END_CODE    = 8;
  localparam int LOCK_CYCLES = 64;
  localparam int LOSS_CYCLES = 16;
  localparam int WORD_LOW    = 20;
  localparam int WORD_HIGH   = 1003;

  logic [4:0] magnitude;
  logic       quiet;
  logic       at_end;
  logic       excursion;
  logic       losing;
  logic       found;
  logic [5:0] quiet_run;
  logic [3:0] end_run;

  // error classes
  assign magnitude = error[4] ? 5'(-error) : 5'(error);
  assign quiet     = magnitude <= 5'(QUIET_LIMIT);
  assign at_end    = magnitude >= 5'(END_CODE);
  assign excursion = word <= 10'(WORD_LOW) || word >= 10'(WORD_HIGH);

  // loss and lock at this edge, and the lock flag that the edge registers
  assign losing      = excursion || (at_end && end_run == 4'(LOSS_CYCLES - 1));
  assign found       = quiet && !excursion && quiet_run == 6'(LOCK_CYCLES - 1);
  assign next_locked = rst_n && enable && (locked ? !losing : found);

  always_ff @(posedge clock) begin
    locked <= next_locked;
    if (!rst_n || !enable) begin
      lost      <= 1'b0;
      quiet_run <= '0;
      end_run   <= '0;
    end else if (locked) begin
      quiet_run <= '0;
      if (losing) begin
        lost    <= 1'b1;
        end_run <= '0;
      end else begin
        lost    <= 1'b0;
        end_run <= at_end ? end_run + 4'd1 : '0;
      end
    end else begin
      lost    <= 1'b0;
      end_run <= '0;
      if (!quiet || excursion || quiet_run == 6'(LOCK_CYCLES - 1))
        quiet_run <= '0;
      else
        quiet_run <= quiet_run + 6'd1;
    end
  end

endmodule
