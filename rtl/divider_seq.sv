// Restoring divider, STAGES quotient bits a clock, all ones when the quotient does not fit.
// A start while idle loads the operands, and `done` pulses QUOTIENT/STAGES clocks later with the
// quotient registered. Only QUOTIENT quotient bits are formed, so the dividend's bits above them
// must be below the divisor, or the quotient overflows. DIVIDEND - QUOTIENT must not exceed
// DIVISOR, and STAGES must divide QUOTIENT.
module divider_seq #(
  parameter int DIVIDEND = 42,
  parameter int DIVISOR  = 24,
  parameter int QUOTIENT = 21,
  parameter int STAGES   = 3
) (
  input  logic                clock,
  input  logic                rst_n,
  input  logic                start,
  input  logic [DIVIDEND-1:0] dividend,
  input  logic [DIVISOR-1:0]  divisor,
  output logic                busy,
  output logic                done,
  output logic [QUOTIENT-1:0] quotient
);

  localparam int HIGH  = DIVIDEND - QUOTIENT;
  localparam int STEPS = QUOTIENT / STAGES;

  logic [DIVISOR-1:0]  remainder;
  logic [QUOTIENT-1:0] low;
  logic [DIVISOR-1:0]  held;
  logic                overflow;
  logic [4:0]          count;

  logic [HIGH-1:0]     high;
  assign high = dividend[DIVIDEND-1:QUOTIENT];

  // STAGES restoring steps in one clock
  logic [DIVISOR-1:0]  partial [STAGES+1];
  logic [QUOTIENT-1:0] shifted [STAGES+1];

  assign partial[0] = remainder;
  assign shifted[0] = low;

  for (genvar stage = 0; stage < STAGES; stage++) begin : stages
    logic [DIVISOR:0] trial;
    logic             bit_set;
    assign trial             = {partial[stage], shifted[stage][QUOTIENT-1]};
    assign bit_set           = trial >= {1'b0, held};
    assign partial[stage+1]  = bit_set ? DIVISOR'(trial - {1'b0, held}) : DIVISOR'(trial);
    assign shifted[stage+1]  = {shifted[stage][QUOTIENT-2:0], bit_set};
  end

  always_ff @(posedge clock) begin
    if (!rst_n) begin
      busy      <= 1'b0;
      done      <= 1'b0;
      quotient  <= '0;
      remainder <= '0;
      low       <= '0;
      held      <= '0;
      overflow  <= 1'b0;
      count     <= '0;
    end else begin
      done <= 1'b0;
      if (start && !busy) begin
        remainder <= DIVISOR'(high);
        low       <= dividend[QUOTIENT-1:0];
        held      <= divisor;
        overflow  <= DIVISOR'(high) >= divisor;
        count     <= 5'(STEPS);
        busy      <= 1'b1;
      end else if (busy) begin
        if (!overflow) begin
          remainder <= partial[STAGES];
          low       <= shifted[STAGES];
        end
        count <= count - 5'd1;
        if (count == 5'd1) begin
          busy     <= 1'b0;
          done     <= 1'b1;
          quotient <= overflow ? '1 : shifted[STAGES];
        end
      end
    end
  end

endmodule
