// rp_gaincal: pump current and vctrl preset level from the ring's counts at vlo, vmid and vhi.

`timescale 1ps / 1ps

module rp_gaincal #(
    // alpha Icp / C_int aimed at, in 0.1 V^-1 us^-1 (the loop's gain calibration)
    parameter int unsigned G_X10     = 106,
    parameter int unsigned C_INT_FF  = 2180,   // rp_cp integrator with its wiring, 2.18 pF measured at tt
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
  // The tuning curve bends strongly, so the fine gain is read where the target sits: ln f through
  // the three counts as the monotone cubic (PCHIP) that the model's fit also draws through its
  // three points, its slope taken at the target's place t (sixteenths of its half window).
  // Half secants, ln f per half window: dL ~ 2 (n_lo - n_mid)/(n_lo + n_mid), dU likewise; held
  // here times P Q / 2 (P = n_lo + n_mid, Q = n_mid + n_hi): eL = (n_lo - n_mid) Q, eU = (n_mid - n_hi) P.
  // Node slopes (times P Q): vmid 4 eL eU / (eL + eU) (harmonic mean), vlo 3 eL - eU, vhi 3 eU - eL
  // (zero where against their secant, at most three secants where the secants disagree).
  // Slope at t, times 256 P Q: S = ca x_a + cb x_b + cd 2 e, ca = 256 - 64 t + 3 t^2,
  // cb = 3 t^2 - 32 t, cd = 96 t - 6 t^2 (the cubic Hermite's derivative, t in sixteenths).
  // ics + 1 near A2 / s, A2 = G C_int dV / (2 I_unit), s = S / (256 P Q):
  // ics counts j = 1..7 with A2_Q8 P Q 256 > mid_q8(j) S.
  // in the parameters' units (0.1 V^-1 us^-1, fF, mV, nA) A2 = G_X10 C DV / (20000 I); Q8
  localparam longint unsigned A2_Q8 =
      (longint'(G_X10) * C_INT_FF * DV_MV * 256 + 10000 * longint'(I_UNIT_NA))
      / (20000 * longint'(I_UNIT_NA));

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

  typedef enum logic [1:0] {G_IDLE, G_DIV, G_SLOPE, G_LEVEL} gstate_t;
  gstate_t     st;
  logic [4:0]  j;        // position and level steps
  logic [5:0]  q_n;      // quotient bits left
  logic [4:0]  t_acc;    // the target's place in its half, sixteenths
  logic [3:0]  k_acc;    // preset level within the half
  logic [2:0]  m_acc;

  logic        [11:0] n_t, na, nb;
  logic               upper;
  logic signed [13:0] d, a_t;
  logic signed [31:0] lhs_t, rhs_t, rhs_k;

  assign n_t   = 12'd64 << m;
  assign upper = (n_t < n_mid);                      // target faster than at vmid
  assign na    = upper ? n_mid : n_lo;
  assign nb    = upper ? n_hi : n_mid;
  assign d     = $signed({2'd0, na}) - $signed({2'd0, nb});
  assign a_t   = $signed({2'd0, na}) - $signed({2'd0, n_t});
  // the place in frequency (1/n) within the half: share > (2 j + 1)/32 when
  // 32 (na - n_t) nb > (2 j + 1) d n_t; the preset level's thresholds are (2 j + 1)/8
  assign lhs_t = (32'(a_t) * $signed({20'd0, nb})) <<< 5;
  assign rhs_t = ($signed({26'd0, j, 1'b1}) * 32'(d)) <<< (4'd6 + 4'(m));
  assign rhs_k = ($signed({26'd0, j, 1'b1}) * 32'(d)) <<< (4'd8 + 4'(m));

  // secants and node slopes
  logic signed [13:0] dl, du;
  logic        [12:0] pp, qq;
  logic signed [27:0] el, eu;
  assign dl = $signed({2'd0, n_lo}) - $signed({2'd0, n_mid});
  assign du = $signed({2'd0, n_mid}) - $signed({2'd0, n_hi});
  assign pp = {1'b0, n_lo} + {1'b0, n_mid};
  assign qq = {1'b0, n_mid} + {1'b0, n_hi};
  assign el = 28'(dl) * $signed({15'd0, qq});
  assign eu = 28'(du) * $signed({15'd0, pp});

  function automatic logic signed [31:0] end_slope(input logic signed [27:0] e0,
                                                   input logic signed [27:0] e1);
    logic signed [31:0] s;
    s = 3 * 32'(e0) - 32'(e1);
    if (e0 == 0 || (s > 0) != (e0 > 0) || s == 0) end_slope = '0;
    else if ((e0 > 0) != (e1 > 0) && e1 != 0 && (s > 0 ? s : -s) > 3 * (e0 > 0 ? 32'(e0) : -32'(e0)))
      end_slope = 3 * 32'(e0);
    else end_slope = s;
  endfunction

  // vmid's node slope by restoring division: hm = 4 el eu / (el + eu) < 4 min(el, eu) < 2^29,
  // so the remainder starts from the product's bits above 31 and 31 quotient bits follow
  logic        [55:0] prod;
  logic        [30:0] low;
  logic        [31:0] den, rem, hm;
  logic        [32:0] trial;
  assign prod  = (el > 0 && eu > 0) ? 56'(longint'(el) * longint'(eu)) << 2 : '0;
  assign trial = {rem, low[30]} - {1'b0, den};

  logic signed [31:0] x_a, x_b, x_s;
  logic signed [11:0] ca, cb, cd;
  logic signed [63:0] s_sum, lhs_g, rhs_g;
  assign ca = 12'sd256 - 12'sd64 * $signed({7'd0, t_acc}) + 12'sd3 * $signed({7'd0, t_acc}) * $signed({7'd0, t_acc});
  assign cb = 12'sd3 * $signed({7'd0, t_acc}) * $signed({7'd0, t_acc}) - 12'sd32 * $signed({7'd0, t_acc});
  assign cd = 12'sd96 * $signed({7'd0, t_acc}) - 12'sd6 * $signed({7'd0, t_acc}) * $signed({7'd0, t_acc});
  assign lhs_g = $signed({44'd0, A2_Q8[11:0], 8'd0}) * $signed(64'(pp) * 64'(qq));
  assign rhs_g = $signed({52'd0, mid_q8(j[2:0])}) * s_sum;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st    <= G_IDLE;
      done  <= 1'b0;
      j     <= '0;
      q_n   <= '0;
      t_acc <= '0;
      k_acc <= '0;
      m_acc <= '0;
      low   <= '0;
      den   <= '0;
      rem   <= '0;
      hm    <= '0;
      x_a   <= '0;
      x_b   <= '0;
      x_s   <= '0;
      s_sum <= '0;
      ics   <= 3'd7;
      psel  <= 4'd4;
    end else begin
      done <= 1'b0;
      case (st)
        G_IDLE: if (start) begin
          st    <= G_DIV;
          j     <= '0;
          t_acc <= '0;
          k_acc <= '0;
          m_acc <= '0;
          hm    <= '0;
          q_n   <= 6'd31;
          rem   <= 32'(prod >> 31);
          low   <= prod[30:0];
          den   <= (el > 0 && eu > 0) ? 32'(el) + 32'(eu) : 32'd1;
        end
        G_DIV: begin
          // one quotient bit a cycle; the place and the preset level in the same cycles
          if (trial[32]) begin
            rem <= {rem[30:0], low[30]};
            hm  <= {hm[30:0], 1'b0};
          end else begin
            rem <= trial[31:0];
            hm  <= {hm[30:0], 1'b1};
          end
          low <= {low[29:0], 1'b0};
          if (j < 5'd16 && lhs_t > rhs_t) t_acc <= t_acc + 5'd1;
          if (j < 5'd4 && lhs_t > rhs_k) k_acc <= k_acc + 4'd1;
          if (j != 5'd31) j <= j + 5'd1;
          q_n <= q_n - 6'd1;
          if (q_n == 6'd1) st <= G_SLOPE;
        end
        G_SLOPE: begin
          if (upper) begin
            x_a <= 32'(hm);
            x_b <= end_slope(eu, el);
            x_s <= 32'(eu) <<< 1;
          end else begin
            x_a <= end_slope(el, eu);
            x_b <= 32'(hm);
            x_s <= 32'(el) <<< 1;
          end
          j     <= 5'd0;
          st    <= G_LEVEL;
        end
        G_LEVEL: begin
          if (j == 5'd0) s_sum <= 64'(ca) * 64'(x_a) + 64'(cb) * 64'(x_b) + 64'(cd) * 64'(x_s);
          else if (lhs_g > rhs_g || s_sum <= 0) m_acc <= m_acc + 3'd1;
          j <= j + 5'd1;
          if (j == 5'd7) begin
            st   <= G_IDLE;
            done <= 1'b1;
            if (d <= 14'sd0) begin
              ics  <= 3'd7;                  // no fine gain seen: the most pump current
              psel <= 4'd4;
            end else begin
              ics  <= m_acc + ((lhs_g > rhs_g || s_sum <= 0) ? 3'd1 : 3'd0);
              psel <= (upper ? 4'd4 : 4'd0) + k_acc;
            end
          end
        end
        default: st <= G_IDLE;
      endcase
    end
  end

endmodule
