// The loop logic as it is placed and routed: dpll_logic on REF beside the prescaler-cycle counter,
// which runs on the prescaler's output and hands its Gray count across to REF.
module dpll_logic_block (
  input  logic        clock,
  input  logic        prescaler_clock,
  input  logic        rst_n,
  input  logic [15:0] q,
  input  logic        lead,
  input  logic [4:0]  reg_address,
  input  logic [15:0] reg_write_data,
  input  logic        reg_write,
  output logic [15:0] reg_read_data,
  output logic [3:0]  band,
  output logic [30:0] i_u,
  output logic [4:0]  i_b,
  output logic [6:0]  p,
  output logic        bias_en,
  output logic [2:0]  m,
  output logic [1:0]  s,
  output logic        locked,
  output logic        cal_fail
);

  logic [3:0]  count_gray;

  prescaler_counter counter (
    .clock      (prescaler_clock),
    .rst_n      (rst_n),
    .count_gray (count_gray)
  );

  dpll_logic loop_logic (
    .clock          (clock),
    .rst_n          (rst_n),
    .q              (q),
    .lead           (lead),
    .count_gray     (count_gray),
    .reg_address    (reg_address),
    .reg_write_data (reg_write_data),
    .reg_write      (reg_write),
    .reg_read_data  (reg_read_data),
    .band           (band),
    .i_u            (i_u),
    .i_b            (i_b),
    .p              (p),
    .bias_en        (bias_en),
    .m              (m),
    .s              (s),
    .locked         (locked),
    .cal_fail       (cal_fail)
  );

endmodule
