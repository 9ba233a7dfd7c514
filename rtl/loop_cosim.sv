// Testbench wrapper of loop_core for ngspice's d_cosim (Icarus through ivlng).
// The gains and presets are compile-time defines, so each corner compiles its own .vvp, with
// this file first so that its timescale covers the core:
//   iverilog -g2012 -DKP=62 -DKI=240 -DINTEGRAL_PRESET=33554432 -DGEAR=0 -s loop_cosim
//     -o loop.vvp rtl/loop_cosim.sv rtl/tdc_decode.sv rtl/loop_filter.sv rtl/sigma_delta.sv
//     rtl/loop_core.sv
// The outputs are split in two because ivlng carries at most 32 bits a port and silently
// drives 0 on a wider one. d_cosim numbers the bits of all ports in declaration order, MSB
// first, so the deck still lists i_u30 ... i_u0 i_b4 ... i_b0 p6 ... p0 as one node list.
`timescale 1ps / 1ps

// Simulation only. Yosys' read_slang defines SYNTHESIS, and without this guard the wrapper would
// become the only top module and hide loop_core from `synth -top loop_core`.
`ifndef SYNTHESIS

`ifndef KP
`define KP 62
`endif
`ifndef KI
`define KI 240
`endif
`ifndef INTEGRAL_PRESET
`define INTEGRAL_PRESET 33554432
`endif
`ifndef GEAR
`define GEAR 0
`endif

module loop_cosim (
  input  logic [18:0] inputs,
  output logic [30:0] unary,
  output logic [11:0] binary_and_p
);

  logic        clock;
  logic        rst_n;
  logic        lead;
  logic [15:0] q;
  logic [30:0] i_u;
  logic [4:0]  i_b;
  logic [6:0]  p;
  logic [9:0]  word;
  logic [25:0] integral;
  logic signed [4:0] error;

  assign {clock, rst_n, lead, q} = inputs;

  // The DAC registers hold the preset's whole part from time 0, as they do once reset has
  // been clocked in. Without this a run started in lock saw integral code 0 until REF's first
  // edge, and DIV came 240 ps late at tt.
  localparam logic [9:0] PRESET_WORD = 10'(`INTEGRAL_PRESET >> 16);
  localparam logic [30:0] PRESET_UNARY = 31'((32'd1 << PRESET_WORD[9:5]) - 32'd1);
  logic clocked = 1'b0;

  always @(posedge clock) clocked <= 1'b1;

  assign unary        = clocked ? i_u : PRESET_UNARY;
  assign binary_and_p = clocked ? {i_b, p} : {PRESET_WORD[4:0], 7'd0};

  loop_core core (
    .clock           (clock),
    .rst_n           (rst_n),
    .q               (q),
    .lead            (lead),
    .kp              (8'(`KP)),
    .ki              (16'(`KI)),
    .integral_preset (26'(`INTEGRAL_PRESET)),
    .gear            (1'(`GEAR)),
    .i_u             (i_u),
    .i_b             (i_b),
    .p               (p),
    .word            (word),
    .integral        (integral),
    .error           (error)
  );

endmodule

`endif
