// Loop filter datapath: TDC decode, PI filter and sigma-delta, clocked by REF's rising edge.
// The TDC retimes its word on REF's falling edge, so q and lead reach these registers through
// combinational logic only, and sample n sets both DAC codes at REF rise n+1 (Design review, R4).
// Reset is synchronous and active low. It loads the integral preset and clears p. next_p is the p
// that this edge registers, for dpll_logic's own p register.
module loop_core (
  input  logic              clock,
  input  logic              rst_n,
  input  logic [15:0]       q,
  input  logic              lead,
  input  logic [7:0]        kp,
  input  logic [15:0]       ki,
  input  logic [25:0]       integral_preset,
  input  logic              gear,
  output logic [30:0]       i_u,
  output logic [4:0]        i_b,
  output logic [6:0]        p,
  output logic [6:0]        next_p,
  output logic [9:0]        word,
  output logic [25:0]       integral,
  output logic signed [4:0] error
);

  logic [25:8] level;

  tdc_decode decode (
    .q     (q),
    .lead  (lead),
    .error (error)
  );

  loop_filter filter (
    .clock           (clock),
    .rst_n           (rst_n),
    .error           (error),
    .kp              (kp),
    .ki              (ki),
    .integral_preset (integral_preset),
    .gear            (gear),
    .p               (p),
    .next_p          (next_p),
    .integral        (integral),
    .level           (level)
  );

  sigma_delta modulator (
    .clock  (clock),
    .rst_n  (rst_n),
    .level  (level),
    .word   (word),
    .unary  (i_u),
    .binary (i_b)
  );

endmodule
