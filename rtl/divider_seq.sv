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
  localparam int RADIX = 1 << STAGES;
  localparam int WIDE  = DIVISOR + STAGES;

  logic [DIVISOR-1:0]  remainder;
  logic [QUOTIENT-1:0] low;
  logic [WIDE-1:0]     multiples [RADIX];
  logic                overflow;
  logic [4:0]          count;

  logic [HIGH-1:0]     high;
  assign high = dividend[DIVIDEND-1:QUOTIENT];

  // The STAGES restoring steps of a clock are taken as one: the remainder with the next STAGES
  // dividend bits, less the largest multiple of the divisor that fits. That gives the same bits
  // and remainder, with one subtraction in the path in place of STAGES in a row, because every
  // multiple is tried at once. The multiples are registered with the divisor.
  logic [WIDE-1:0]     trial;
  logic [WIDE:0]       differences [RADIX];
  logic [STAGES-1:0]   digit;
  logic [DIVISOR-1:0]  partial;
  logic [QUOTIENT-1:0] shifted;

  assign trial = {remainder, low[QUOTIENT-1 -: STAGES]};

  for (genvar multiple = 0; multiple < RADIX; multiple++) begin : tries
    assign differences[multiple] = {1'b0, trial} - {1'b0, multiples[multiple]};
  end

  // the differences fall with the multiple, so the last that fits is the largest
  always_comb begin
    digit = '0;
    for (int multiple = 1; multiple < RADIX; multiple++)
      if (!differences[multiple][WIDE])
        digit = STAGES'(multiple);
  end

  assign partial = differences[digit][DIVISOR-1:0];
  assign shifted = {low[QUOTIENT-STAGES-1:0], digit};

  always_ff @(posedge clock) begin
    if (!rst_n) begin
      busy      <= 1'b0;
      done      <= 1'b0;
      quotient  <= '0;
      remainder <= '0;
      low       <= '0;
      overflow  <= 1'b0;
      count     <= '0;
      for (int multiple = 0; multiple < RADIX; multiple++)
        multiples[multiple] <= '0;
    end else begin
      done <= 1'b0;
      if (start && !busy) begin
        remainder <= DIVISOR'(high);
        low       <= dividend[QUOTIENT-1:0];
        overflow  <= DIVISOR'(high) >= divisor;
        count     <= 5'(STEPS);
        busy      <= 1'b1;
        for (int multiple = 0; multiple < RADIX; multiple++)
          multiples[multiple] <= WIDE'(multiple) * WIDE'(divisor);
      end else if (busy) begin
        if (!overflow) begin
          remainder <= partial;
          low       <= shifted;
        end
        count <= count - 5'd1;
        if (count == 5'd1) begin
          busy     <= 1'b0;
          done     <= 1'b1;
          quotient <= overflow ? '1 : shifted;
        end
      end
    end
  end

endmodule
