// Two tiny modules for the output-driver check of tests/test_logic_outputs.py. In mux_after_flop
// the output is chosen between two registers by a third, after the flops, as dpll_logic's band
// and p were before the design review of the lock, the model and the logic (M1): the check must
// fail on it. In flop_after_mux the same choice is made on the next values and registered, so
// the output comes straight from a flop and the check must pass.
module mux_after_flop (
  input  logic       clock,
  input  logic       rst_n,
  input  logic       select,
  input  logic [3:0] a,
  input  logic [3:0] b,
  output logic [3:0] y
);

  logic       held_select;
  logic [3:0] held_a, held_b;

  always_ff @(posedge clock) begin
    if (!rst_n) begin
      held_select <= 1'b0;
      held_a      <= '0;
      held_b      <= '0;
    end else begin
      held_select <= select;
      held_a      <= a;
      held_b      <= b;
    end
  end

  assign y = held_select ? held_a : held_b;

endmodule

module flop_after_mux (
  input  logic       clock,
  input  logic       rst_n,
  input  logic       select,
  input  logic [3:0] a,
  input  logic [3:0] b,
  output logic [3:0] y
);

  always_ff @(posedge clock) begin
    if (!rst_n)
      y <= '0;
    else
      y <= select ? a : b;
  end

endmodule
