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

  // The products and the quotient take shift-and-add steps, one adder deep a cycle, so that no
  // multiplier sits between two registers at 100 MHz at the slow corner. With d > 0 (else ics 7):
  // ics counts j = 1..7 with a_s > mid_q8(j) d, a_s = A s, i.e. mid_q8(j) <= (a_s - 1) / d;
  // k_acc, the level within the half by interpolation in frequency (4 x share > j + 1/2), counts
  // j = 0..3 with 8 a_t nb > (2 j + 1) d n_t, i.e. a_t nb > (2 j + 1) d << (3 + m).
  typedef enum logic [2:0] {G_IDLE, G_DIFF, G_PROD, G_LOAD, G_STEP, G_CMP} gstate_t;
  gstate_t     g;
  logic [3:0]  step;
  logic [2:0]  j;
  logic [3:0]  k_acc;
  logic [2:0]  m_acc;

  logic        [11:0] n_t, na, nb;
  logic               upper;
  assign n_t   = 12'd64 << m;
  assign upper = (n_t < n_mid);                      // target faster than at vmid
  assign na    = upper ? n_mid : n_lo;
  assign nb    = upper ? n_hi : n_mid;

  // operands, held from start (n_hi lands with start)
  logic        [11:0] na_q, nb_q, nt_q;
  logic signed [13:0] d, a_t;
  logic        [12:0] s;
  assign d   = $signed({2'd0, na_q}) - $signed({2'd0, nb_q});
  assign s   = {1'b0, na_q} + {1'b0, nb_q};
  assign a_t = $signed({2'd0, na_q}) - $signed({2'd0, nt_q});
  logic               upper_q, d_pos, a_pos;
  logic        [12:0] d_q, s_q;
  logic        [11:0] a_q;
  logic        [1:0]  m_q;
  logic        [24:0] a_s_q;                          // A_Q8 s
  // a_t nb by shift and add, {p_hi, p_lo} (p_lo takes nb's place); (a_s - 1) / d by restoring
  // division, 12 quotient bits, the remainder below d
  logic        [11:0] p_hi, p_lo, quo, low;
  logic        [12:0] p_sum, rem;
  logic        [13:0] rem_try;
  logic        [23:0] prod;
  logic        [24:0] a_s_m1;
  assign p_sum   = {1'b0, p_hi} + (p_lo[0] ? {1'b0, a_q} : 13'd0);
  assign prod    = {p_hi, p_lo};
  assign rem_try = {rem, low[11]};
  assign a_s_m1  = a_s_q - 25'd1;
  logic               sat;                            // quotient of 4096 or more
  logic               a_nz;                           // a_s above 0: a_s - 1 is no wrap
  logic        [23:0] rhs;                            // (2 j + 1) d << (3 + m), stepped by 2 d << (3 + m)

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      g       <= G_IDLE;
      done    <= 1'b0;
      step    <= '0;
      j       <= '0;
      k_acc   <= '0;
      m_acc   <= '0;
      ics     <= 3'd7;
      psel    <= 4'd4;
      upper_q <= 1'b0;
      d_pos   <= 1'b0;
      a_pos   <= 1'b0;
      d_q     <= '0;
      s_q     <= '0;
      a_q     <= '0;
      na_q    <= '0;
      nb_q    <= '0;
      nt_q    <= '0;
      m_q     <= '0;
      a_s_q   <= '0;
      p_hi    <= '0;
      p_lo    <= '0;
      quo     <= '0;
      rem     <= '0;
      low     <= '0;
      sat     <= 1'b0;
      a_nz    <= 1'b0;
      rhs     <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        g       <= G_DIFF;
        upper_q <= upper;
        na_q    <= na;
        nb_q    <= nb;
        nt_q    <= n_t;
        m_q     <= m;
      end else begin
        case (g)
          G_DIFF: begin
            d_pos <= (d > 14'sd0);
            a_pos <= (a_t > 14'sd0);
            d_q   <= d[12:0];
            s_q   <= s;
            a_q   <= a_t[11:0];
            g     <= G_PROD;
          end
          G_PROD: begin
            a_s_q <= 25'(A_Q8[11:0]) * 25'(s_q);
            g     <= G_LOAD;
          end
          G_LOAD: begin
            p_hi   <= '0;
            p_lo   <= nb_q;
            rem    <= 13'(a_s_m1 >> 12);
            low    <= a_s_m1[11:0];
            sat    <= a_s_m1 >= {d_q, 12'd0};
            a_nz   <= (a_s_q != 25'd0);
            quo    <= '0;
            step   <= '0;
            g      <= G_STEP;
          end
          G_STEP: begin
            p_hi <= p_sum[12:1];
            p_lo <= {p_sum[0], p_lo[11:1]};
            if (rem_try >= {1'b0, d_q}) begin
              rem <= 13'(rem_try - {1'b0, d_q});
              quo <= {quo[10:0], 1'b1};
            end else begin
              rem <= rem_try[12:0];
              quo <= {quo[10:0], 1'b0};
            end
            low  <= low << 1;
            step <= step + 4'd1;
            if (step == 4'd11) begin
              g     <= G_CMP;
              j     <= '0;
              k_acc <= '0;
              m_acc <= '0;
              rhs   <= 24'(d_q) << (3 + m_q);
            end
          end
          G_CMP: begin
            if (j != 3'd0 && (a_nz && (sat || quo >= mid_q8(j)))) m_acc <= m_acc + 3'd1;
            if (j < 3'd4 && a_pos && prod > rhs) k_acc <= k_acc + 4'd1;
            rhs <= rhs + (24'(d_q) << (4 + m_q));
            j   <= j + 3'd1;
            if (j == 3'd7) begin
              g    <= G_IDLE;
              done <= 1'b1;
              if (!d_pos) begin
                ics  <= 3'd7;                  // no fine gain seen: the most pump current
                psel <= 4'd4;
              end else begin
                ics  <= m_acc + ((a_nz && (sat || quo >= mid_q8(j))) ? 3'd1 : 3'd0);
                psel <= (upper_q ? 4'd4 : 4'd0) + k_acc;
              end
            end
          end
          default: ;
        endcase
      end
    end
  end

endmodule
