// rp_gaincal: pump current and vctrl preset level from the ring's counts at vlo and vhi.

`timescale 1ps / 1ps

module rp_gaincal #(
    // alpha Icp / C_int aimed at, in 0.1 V^-1 us^-1 (the loop's gain calibration)
    parameter int unsigned G_X10     = 106,
    parameter int unsigned C_INT_FF  = 1140,   // rp_cp integrator with its wiring, 1.14 pF measured at tt
    parameter int unsigned I_UNIT_NA = 10200,  // Icp = (ics + 1) I_unit, I_unit = iref, 10.2 uA at tt
    parameter int unsigned DV_MV     = 720     // vhi - vlo = 0.4 vdd at 1.8 V (rp_vwin ladder)
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [11:0] n_lo,   // ref cycles over the count at vlo (psel 0): the slowest
    input  logic [11:0] n_mid,  // at vmid (the search's count of the chosen code)
    input  logic [11:0] n_hi,   // at vhi (psel 8)
    input  logic [1:0]  m,      // the counts ran over 4 << m div128 periods: target 64 << m
    output logic        done,
    output logic [2:0]  ics,
    output logic [3:0]  psel
);
  // The half of the window that holds the target: vlo..vmid (counts na = n_lo, nb = n_mid) or
  // vmid..vhi (na = n_mid, nb = n_hi); the tuning curve bends, so each half is read on its own.
  // alpha ~ ln(na/nb)/(dV/2) ~ 4 d/(s dV), d = na - nb, s = na + nb;
  // ics + 1 = G C_int / (alpha I_unit) = A s / d with A = G C_int dV / (4 I_unit).
  // in the parameters' units (0.1 V^-1 us^-1, fF, mV, nA) A = G_X10 C DV / (40000 I); Q8
  localparam longint unsigned A_Q8 =
      (longint'(G_X10) * C_INT_FF * DV_MV * 256 + 20000 * longint'(I_UNIT_NA))
      / (40000 * longint'(I_UNIT_NA));

  // geometric mid-points between m and m + 1, in 1/256: sqrt(m (m + 1))
  function automatic logic [11:0] mid_q8(input logic [2:0] i);
    case (i)
      3'd1: mid_q8 = 12'd362;
      3'd2: mid_q8 = 12'd627;
      3'd3: mid_q8 = 12'd887;
      3'd4: mid_q8 = 12'd1145;
      3'd5: mid_q8 = 12'd1402;
      3'd6: mid_q8 = 12'd1659;
      default: mid_q8 = 12'd1915;
    endcase
  endfunction

  logic       busy;
  logic [2:0] j;
  logic [3:0] k_acc;
  logic [2:0] m_acc;

  logic        [11:0] n_t, na, nb;
  logic               upper;
  logic signed [13:0] d, a_t;
  logic        [12:0] s;
  logic signed [31:0] a_s, mid_d, lhs_k, rhs_k;
  assign n_t   = 12'd64 << m;
  assign upper = (n_t < n_mid);                      // target faster than at vmid
  assign na    = upper ? n_mid : n_lo;
  assign nb    = upper ? n_hi : n_mid;
  assign d     = $signed({2'd0, na}) - $signed({2'd0, nb});
  assign s     = {1'b0, na} + {1'b0, nb};
  assign a_t   = $signed({2'd0, na}) - $signed({2'd0, n_t});
  assign a_s   = $signed({20'd0, A_Q8[11:0]}) * $signed({19'd0, s});
  assign mid_d = $signed({20'd0, mid_q8(j)}) * 32'(d);
  // level within the half by interpolation in frequency: 4 x share > j + 1/2 when
  // 8 (na - n_t) nb > (2 j + 1) d n_t
  assign lhs_k = (32'(a_t) * $signed({20'd0, nb})) <<< 3;
  assign rhs_k = ($signed({28'd0, {j, 1'b1}}) * 32'(d)) <<< (6 + m);  // times n_t

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy  <= 1'b0;
      done  <= 1'b0;
      j     <= '0;
      k_acc <= '0;
      m_acc <= '0;
      ics   <= 3'd7;
      psel  <= 4'd4;
    end else begin
      done <= 1'b0;
      if (start) begin
        busy  <= 1'b1;
        j     <= '0;
        k_acc <= '0;
        m_acc <= '0;
      end else if (busy) begin
        if (j != 3'd0 && a_s > mid_d) m_acc <= m_acc + 3'd1;
        if (j < 3'd4 && lhs_k > rhs_k) k_acc <= k_acc + 4'd1;
        j <= j + 3'd1;
        if (j == 3'd7) begin
          busy <= 1'b0;
          done <= 1'b1;
          if (d <= 14'sd0) begin
            ics  <= 3'd7;                  // no fine gain seen: the most pump current
            psel <= 4'd4;
          end else begin
            ics  <= m_acc + ((a_s > mid_d) ? 3'd1 : 3'd0);
            psel <= (upper ? 4'd4 : 4'd0) + k_acc;
          end
        end
      end
    end
  end

endmodule
