module regs #(
  parameter int unsigned RATIO = 16
) (
  input  logic        ref_clk,
  input  logic        reset_n,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_write,
  output logic [7:0]  reg_rdata,

  output logic [4:0]  ratio,
  output logic        enable,
  output logic        fallback,
  output logic [2:0]  slot,
  output logic [1:0]  pair,

  input  logic        locked,
  input  logic        cal_fail,
  input  logic        vernier_fail,
  input  logic        searched,
  input  logic        tdc_measured,
  input  logic        slot_valid,
  input  logic [3:0]  slot_band,
  input  logic [9:0]  slot_code,
  input  logic [9:0]  slot_step_down,
  input  logic [9:0]  slot_step_up,
  input  logic [9:0]  slot_gain,
  input  logic [11:0] slot_kp,
  input  logic [11:0] slot_ki,
  input  logic [5:0]  pair_trim,
  input  logic [13:0] tdc_scale
);

  localparam logic [3:0] RATIO_ADDR   = 4'd0;
  localparam logic [3:0] CONTROL_ADDR = 4'd1;
  localparam logic [3:0] STATUS_ADDR  = 4'd2;
  localparam logic [3:0] SELECT_ADDR  = 4'd3;

  logic accepted, refused;

  // writable: ratio 12 to 16, control, status (write one to clear the refusal) and a select
  // below ratio slot 5; every other write is refused and leaves all registers as they were
  always_comb begin
    case (reg_addr)
      RATIO_ADDR:   accepted = reg_wdata >= 8'd12 && reg_wdata <= 8'd16;
      CONTROL_ADDR: accepted = reg_wdata[7:2] == 0;
      STATUS_ADDR:  accepted = 1'b1;
      SELECT_ADDR:  accepted = reg_wdata[2:0] <= 3'd4 && reg_wdata[7:6] == 0 && reg_wdata[3] == 0;
      default:      accepted = 1'b0;
    endcase
  end

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      ratio    <= 5'(RATIO);
      enable   <= 1'b0;
      fallback <= 1'b0;
      slot     <= '0;
      pair     <= '0;
      refused  <= 1'b0;
    end else if (reg_write) begin
      if (!accepted) begin
        refused <= 1'b1;
      end else begin
        case (reg_addr)
          RATIO_ADDR:   ratio <= reg_wdata[4:0];
          CONTROL_ADDR: {fallback, enable} <= reg_wdata[1:0];
          STATUS_ADDR:  if (reg_wdata[3]) refused <= 1'b0;
          SELECT_ADDR:  {pair, slot} <= {reg_wdata[5:4], reg_wdata[2:0]};
          default: ;
        endcase
      end
    end
  end

  // read back
  always_comb begin
    case (reg_addr)
      4'd0:    reg_rdata = {3'd0, ratio};
      4'd1:    reg_rdata = {6'd0, fallback, enable};
      4'd2:    reg_rdata = {2'd0, tdc_measured, searched, refused, vernier_fail, cal_fail, locked};
      4'd3:    reg_rdata = {2'd0, pair, 1'b0, slot};
      4'd4:    reg_rdata = {slot_valid, 3'd0, slot_band};
      4'd5:    reg_rdata = slot_code[9:2];
      4'd6:    reg_rdata = slot_step_down[9:2];
      4'd7:    reg_rdata = slot_gain[9:2];
      4'd8:    reg_rdata = slot_kp > 12'd255 ? 8'd255 : slot_kp[7:0];
      4'd9:    reg_rdata = slot_ki > 12'd255 ? 8'd255 : slot_ki[7:0];
      4'd10:   reg_rdata = {2'd0, pair_trim};
      4'd11:   reg_rdata = tdc_scale[13:6];
      4'd12:   reg_rdata = slot_step_up[9:2];
      default: reg_rdata = 8'd0;
    endcase
  end

endmodule
