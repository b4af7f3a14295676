module hanvern_cosim #(
  parameter int unsigned CALIBRATE = 0,
  parameter int unsigned BAND     = 8,
  parameter int unsigned FINE     = 32,
  parameter int unsigned FRAC     = 0,
  parameter int unsigned TRIM     = 32,
  parameter int unsigned RSEL     = 0,
  parameter int unsigned RATIO    = 16,
  parameter int unsigned FALLBACK = 0,
  parameter int unsigned CHOP     = 0,
  parameter int unsigned KP_Q8    = 64,
  parameter int unsigned KI_Q12   = 64
) (
  input  logic [23:0] in_vec,
  output logic [28:0] out_high,
  output logic [29:0] out_low
);

  // in_vec     pin
  // 0          ref_clk
  // 1          sd_clk
  // 2          reset_n
  // 18:3       tdc[15:0]
  // 22:19      cmp[3:0]
  // 23         fallback
  //
  // out_vec    pin (every bit inverted for the code drivers)
  // 3:0        band[3:0]
  // 9:4        fine[5:0]
  // 10         dither
  // 34:11      trim[23:0], pair s bit k at trim[6s+k]
  // 42:35      gate_odd[7:0]
  // 43         chop
  // 44         cmp_en
  // 52:45      rsel[7:0]
  // 57:53      ratio[4:0]
  // 58         restart

  // The ngspice shim tests output bits with a 32-bit shift, so out_vec leaves as two ports of
  // 17 to 32 bits. Verilator keeps ports of one width class in declaration order, so d_cosim
  // still sees out_vec[58] first and out_vec[0] last.
  logic [58:0] out_vec;
  logic [3:0]  band;
  logic [5:0]  fine;
  logic        dither;
  logic [23:0] trim;
  logic [7:0]  gate_odd;
  logic        chop;
  logic        cmp_en;
  logic [7:0]  rsel;
  logic [4:0]  ratio;
  logic        restart;

  // A high fallback pin writes the control register with fallback set on each reference edge, as
  // a host would once. The calibrating sequence needs the stop edge and the rest of the register
  // port, which this vector does not carry yet, so the transistor benches run the logic on its
  // preset codes.
  hanvern_logic #(
    .CALIBRATE(CALIBRATE), .BAND(BAND), .FINE(FINE), .FRAC(FRAC), .TRIM(TRIM), .RSEL(RSEL), .RATIO(RATIO),
    .FALLBACK(FALLBACK), .CHOP(CHOP), .KP_Q8(KP_Q8), .KI_Q12(KI_Q12)
  ) logic_core (
    .ref_clk(in_vec[0]),
    .sd_clk(in_vec[1]),
    .stop(1'b0),
    .reset_n(in_vec[2]),
    .tdc(in_vec[18:3]),
    .cmp(in_vec[22:19]),
    .reg_addr(4'd1),
    .reg_wdata({6'd0, 1'b1, 1'b0}),
    .reg_write(in_vec[23]),
    .reg_rdata(),
    .locked(),
    .band, .fine, .dither, .trim, .gate_odd, .chop, .cmp_en, .rsel, .ratio, .restart
  );

  assign out_vec = ~{restart, ratio, rsel, cmp_en, chop, gate_odd, trim, dither, fine, band};
  assign {out_high, out_low} = out_vec;

endmodule
