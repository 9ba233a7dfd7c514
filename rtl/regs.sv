// Register port on REF, with the map in the Register map document.
// Read data is registered from the address of the cycle before. Writes to read-only or unmapped
// addresses are dropped, and a ratio field outside 12 to 24 leaves N as it was.
module regs (
  input  logic        clock,
  input  logic        rst_n,

  // port
  input  logic [4:0]  address,
  input  logic [15:0] write_data,
  input  logic        write,
  output logic [15:0] read_data,

  // status and results
  input  logic [2:0]  state,
  input  logic        locked,
  input  logic        cal_fail,
  input  logic [1:0]  cal_cause,
  input  logic [1:0]  attempts,
  input  logic [3:0]  band,
  input  logic [9:0]  word,
  input  logic [15:0] g_p,
  input  logic [15:0] g_i,
  input  logic [7:0]  kp_code,
  input  logic [15:0] ki_code,
  input  logic [11:0] measured,

  // controls
  output logic [4:0]  ratio,
  output logic [2:0]  m,
  output logic [1:0]  s,
  output logic        ratio_changed,
  output logic        restart,
  output logic        trim_bypass,
  output logic        band_override_enable,
  output logic [3:0]  band_override,
  output logic        word_override_enable,
  output logic [9:0]  word_override,
  output logic [7:0]  kp,
  output logic [15:0] ki,
  output logic [15:0] bias_wait
);

  // addresses
  localparam logic [4:0] CONTROL       = 5'h00;
  localparam logic [4:0] BAND_OVERRIDE = 5'h01;
  localparam logic [4:0] WORD_OVERRIDE = 5'h02;
  localparam logic [4:0] KP            = 5'h03;
  localparam logic [4:0] KI            = 5'h04;
  localparam logic [4:0] BIAS_WAIT     = 5'h05;
  localparam logic [4:0] STATUS        = 5'h10;
  localparam logic [4:0] BAND          = 5'h11;
  localparam logic [4:0] WORD          = 5'h12;
  localparam logic [4:0] G_P           = 5'h13;
  localparam logic [4:0] G_I           = 5'h14;
  localparam logic [4:0] KP_CODE       = 5'h15;
  localparam logic [4:0] KI_CODE       = 5'h16;
  localparam logic [4:0] COUNT         = 5'h17;

  // reset values
  localparam logic [4:0]  RATIO_RESET     = 5'd24;
  localparam logic [9:0]  WORD_RESET      = 10'd512;
  localparam logic [7:0]  KP_RESET        = 8'd62;
  localparam logic [15:0] KI_RESET        = 16'd240;
  localparam logic [15:0] BIAS_WAIT_RESET = 16'd64;

  localparam logic [4:0] RATIO_MIN = 5'd12;
  localparam logic [4:0] RATIO_MAX = 5'd24;

  logic [4:0]  new_ratio;
  logic        ratio_valid;
  logic        control_write;
  logic [15:0] read_next;

  assign m = ratio[4:2];
  assign s = ratio[1:0];

  assign control_write = write && address == CONTROL;
  assign new_ratio     = write_data[4:0];
  assign ratio_valid   = new_ratio >= RATIO_MIN && new_ratio <= RATIO_MAX;

  // read multiplexer
  always_comb begin
    case (address)
      CONTROL:       read_next = {5'd0, word_override_enable, band_override_enable, trim_bypass, 3'd0, ratio};
      BAND_OVERRIDE: read_next = {12'd0, band_override};
      WORD_OVERRIDE: read_next = {6'd0, word_override};
      KP:            read_next = {8'd0, kp};
      KI:            read_next = ki;
      BIAS_WAIT:     read_next = bias_wait;
      STATUS:        read_next = {2'd0, attempts, 2'd0, cal_cause, 2'd0, cal_fail, locked, 1'b0, state};
      BAND:          read_next = {12'd0, band};
      WORD:          read_next = {6'd0, word};
      G_P:           read_next = g_p;
      G_I:           read_next = g_i;
      KP_CODE:       read_next = {8'd0, kp_code};
      KI_CODE:       read_next = ki_code;
      COUNT:         read_next = {4'd0, measured};
      default:       read_next = '0;
    endcase
  end

  always_ff @(posedge clock) begin
    if (!rst_n) begin
      read_data            <= '0;
      ratio                <= RATIO_RESET;
      ratio_changed        <= 1'b0;
      restart              <= 1'b0;
      trim_bypass          <= 1'b0;
      band_override_enable <= 1'b0;
      band_override        <= '0;
      word_override_enable <= 1'b0;
      word_override        <= WORD_RESET;
      kp                   <= KP_RESET;
      ki                   <= KI_RESET;
      bias_wait            <= BIAS_WAIT_RESET;
    end else begin
      read_data <= read_next;

      // control, with its two pulses
      ratio_changed <= control_write && ratio_valid && new_ratio != ratio;
      restart       <= control_write && write_data[15];
      if (control_write) begin
        if (ratio_valid)
          ratio <= new_ratio;
        trim_bypass          <= write_data[8];
        band_override_enable <= write_data[9];
        word_override_enable <= write_data[10];
      end

      // values
      if (write) begin
        case (address)
          BAND_OVERRIDE: band_override <= write_data[3:0];
          WORD_OVERRIDE: word_override <= write_data[9:0];
          KP:            kp            <= write_data[7:0];
          KI:            ki            <= write_data;
          BIAS_WAIT:     bias_wait     <= write_data;
          default:       ;
        endcase
      end
    end
  end

endmodule
