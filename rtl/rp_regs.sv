// rp_regs: rp_ctrl's register block (4-bit address, 8-bit data, written on ref).

`timescale 1ps / 1ps

module rp_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [7:0]  wdata,
    output logic [7:0]  rdata,
    // control
    output logic        enable,
    output logic        force_band,
    output logic        recentre_hold,
    output logic [1:0]  m,
    output logic [1:0]  f_rng,
    output logic [3:0]  f_code,
    output logic [3:0]  f_psel,
    output logic [2:0]  f_ics,
    output logic [7:0]  f_wait,
    // status
    input  logic [3:0]  state,
    input  logic        lock,
    input  logic        cal_fail,
    input  logic [1:0]  cause,
    input  logic        lor,
    input  logic        ring_stop,
    input  logic        range_limit,
    input  logic        vc_lo,
    input  logic        vc_hi,
    input  logic        retried,
    input  logic [1:0]  rng,
    input  logic [3:0]  code,
    input  logic [2:0]  ics,
    input  logic [3:0]  psel,
    input  logic [11:0] n_lo,
    input  logic [11:0] n_hi
);
  localparam logic [3:0] A_CTRL = 4'h0, A_FBAND = 4'h1, A_FGAIN = 4'h2, A_FWAIT = 4'h3;
  localparam logic [3:0] A_STAT0 = 4'h8, A_STAT1 = 4'h9, A_BAND = 4'ha, A_GAIN = 4'hb;
  localparam logic [3:0] A_NLO = 4'hc, A_NHI = 4'hd;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable        <= 1'b1;   // a cold start needs no write
      force_band    <= 1'b0;
      recentre_hold <= 1'b0;
      m             <= 2'd0;   // 4 div128 periods a count
      f_rng         <= 2'd0;
      f_code        <= 4'd4;
      f_psel        <= 4'd4;
      f_ics         <= 3'd3;
      f_wait        <= 8'd8;
    end else if (we) begin
      case (addr)
        A_CTRL: begin
          enable        <= wdata[0];
          force_band    <= wdata[1];
          recentre_hold <= wdata[2];
          m             <= wdata[4:3];
        end
        A_FBAND: begin
          f_rng  <= wdata[1:0];
          f_code <= (wdata[5:2] > 4'd8) ? 4'd8 : wdata[5:2];
        end
        A_FGAIN: begin
          f_psel <= wdata[3:0];
          f_ics  <= wdata[6:4];
        end
        A_FWAIT: f_wait <= wdata;
        default: ;
      endcase
    end
  end

  always_comb begin
    case (addr)
      A_CTRL:  rdata = {3'd0, m, recentre_hold, force_band, enable};
      A_FBAND: rdata = {2'd0, f_code, f_rng};
      A_FGAIN: rdata = {1'b0, f_ics, f_psel};
      A_FWAIT: rdata = f_wait;
      A_STAT0: rdata = {cause, cal_fail, lock, state};
      A_STAT1: rdata = {2'd0, retried, vc_hi, vc_lo, range_limit, ring_stop, lor};
      A_BAND:  rdata = {2'd0, code, rng};
      A_GAIN:  rdata = {1'b0, psel, ics};
      A_NLO:   rdata = (n_lo > 12'd255) ? 8'hff : n_lo[7:0];
      A_NHI:   rdata = (n_hi > 12'd255) ? 8'hff : n_hi[7:0];
      default: rdata = 8'd0;
    endcase
  end

endmodule
