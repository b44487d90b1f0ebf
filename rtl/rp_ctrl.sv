// rp_ctrl: Rockphase controller: start-up sequencer, band search, gain calibration, re-centring, lock and loss of reference.

`timescale 1ps / 1ps

module rp_ctrl #(
    parameter int unsigned T_RESET   = 8,     // ring_en low: the counter resets, writes land
    parameter int unsigned T_FREE    = 4,     // ring starts from rest
    parameter int unsigned T_PRESET  = 24,    // vctrl preset settles (rp_cp preset switch)
    parameter int unsigned T_ALIGN   = 4,     // open_n low: sel held on the reference
    parameter int unsigned T_LOCK    = 512,   // align to lock, else retry once, then FAIL
    parameter int unsigned T_HELD    = 64,    // vc_lo / vc_hi held this long: one code step
    parameter int unsigned T_HOLDOFF = 8192,  // after a step: > slowest code-line ramp (36 us
                                              // 10-90 % at ss) at 100 MHz, plus loop settling
    parameter int unsigned T_STOP    = 64     // div128 silent this long: ring_stop
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       div128,
    input  logic       near,
    input  logic       vc_lo,
    input  logic       vc_hi,
    input  logic       skip,
    input  logic       reg_we,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic       ring_en,
    output logic [1:0] rng,
    output logic [7:0] th,
    output logic       slow,
    output logic       open_n,
    output logic       inj_en,
    output logic       cp_en,
    output logic       preset,
    output logic [3:0] psel,
    output logic [2:0] ics,
    output logic       lock,
    output logic       cal_fail,
    output logic       lor,
    output logic       ring_stop,
    output logic       range_limit,
    output logic [7:0] reg_rdata
);
  typedef enum logic [3:0] {
    S_RESET   = 4'd0,
    S_FREE    = 4'd1,
    S_RANGE   = 4'd2,
    S_CODE    = 4'd3,
    S_CAL     = 4'd4,
    S_PRESET  = 4'd5,
    S_ALIGN   = 4'd6,
    S_ACQ     = 4'd7,
    S_TRACK   = 4'd8,
    S_FAIL    = 4'd9,
    S_HOLD    = 4'd10,
    S_FPRESET = 4'd11
  } state_t;

  localparam logic [1:0] CAUSE_NONE = 2'd0;
  localparam logic [1:0] CAUSE_SLOW = 2'd1;  // reference too slow: the slowest band is above 8 fref
  localparam logic [1:0] CAUSE_FAST = 2'd2;  // reference too fast: the fastest band is below 8 fref
  localparam logic [1:0] CAUSE_LOCK = 2'd3;  // no lock after the retry

  // --- registers
  logic       enable, force_band, recentre_hold;
  logic [1:0] m, f_rng;
  logic [3:0] f_code, f_psel;
  logic [2:0] f_ics;
  logic [7:0] f_wait;

  // --- synchronised inputs
  logic d128_s, d128_d, edge_p, vc_lo_s, vc_hi_s, skip_s, lor_s;
  rp_sync u_sd (.clk(ref_clk), .rst_n, .d(div128), .q(d128_s));
  rp_sync u_sl (.clk(ref_clk), .rst_n, .d(vc_lo),  .q(vc_lo_s));
  rp_sync u_sh (.clk(ref_clk), .rst_n, .d(vc_hi),  .q(vc_hi_s));
  rp_sync u_sk (.clk(ref_clk), .rst_n, .d(skip),   .q(skip_s));
  rp_sync u_so (.clk(ref_clk), .rst_n, .d(lor),    .q(lor_s));

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) d128_d <= 1'b0;
    else        d128_d <= d128_s;
  assign edge_p = d128_s & ~d128_d;

  // --- loss of reference: a ref-clocked flop toggled once a div128 period, watched on div128
  logic tog, ring_en_q, lor_clr_n;
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      tog       <= 1'b0;
      lor_clr_n <= 1'b0;
    end else begin
      if (edge_p) tog <= ~tog;
      lor_clr_n <= ring_en_q;              // the detector is cleared while the ring is held
    end
  rp_lor u_lor (.div128, .clr_n(lor_clr_n), .tog, .lor);

  // --- ring watchdog: div128 silent for T_STOP reference cycles while the ring is enabled
  logic [6:0] stop_cnt;
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      stop_cnt  <= '0;
      ring_stop <= 1'b0;
    end else if (!ring_en_q || edge_p) begin
      stop_cnt  <= '0;
      ring_stop <= 1'b0;
    end else if (stop_cnt != 7'(T_STOP)) begin
      stop_cnt <= stop_cnt + 7'd1;
      if (stop_cnt == 7'(T_STOP - 1)) ring_stop <= 1'b1;
    end
  end

  // --- frequency counter
  logic        fc_go, fc_wait, fc_done;
  logic [5:0]  fc_periods;
  logic [11:0] fc_count;
  rp_fcount u_fc (
      .clk(ref_clk), .rst_n, .edge_p, .go(fc_go), .wait_edge(fc_wait), .periods(fc_periods),
      .done(fc_done), .count(fc_count)
  );

  // counts: P4 periods for code and gain steps (target 16 P4 cycles), half of that for ranges
  logic [5:0]  p4, p2;
  logic [11:0] ct4, ct2;
  assign p4  = 6'd4 << m;
  assign p2  = 6'd2 << m;
  assign ct4 = 12'd64 << m;
  assign ct2 = 12'd32 << m;

  // --- gain calibration arithmetic
  logic        gc_start, gc_done;
  logic [2:0]  gc_ics;
  logic [3:0]  gc_psel;
  logic [11:0] n_lo, n_mid, n_hi;
  rp_gaincal u_gc (
      .clk(ref_clk), .rst_n, .start(gc_start), .n_lo, .n_mid, .n_hi, .m,
      .done(gc_done), .ics(gc_ics), .psel(gc_psel)
  );

  // --- lock detector
  logic lk_en;
  logic [0:0] lk_out;
  rp_lockdet u_lk (.in({lk_en, near, ref_clk}), .out(lk_out));
  assign lock = lk_out[0];

  // --- sequencer
  state_t      state;
  logic [2:0]  sub;
  logic [15:0] tmr;
  logic [9:0]  acq_tmr;
  logic [3:0]  code, lo, hi;
  logic [1:0]  r_sel;
  logic [11:0] c_lo, c_hi, c8, c_prev;
  logic        v_lo, v_hi;
  logic [1:0]  cause;
  logic        retried;
  logic        preset_q, slow_q, cp_en_q, inj_en_q, open_req;
  logic [3:0]  psel_q;
  logic [2:0]  ics_q;
  logic [6:0]  held_hi, held_lo;
  logic [13:0] holdoff;

  // range step sub-states
  localparam logic [2:0] R_A = 3'd0, R_B = 3'd1, R_C = 3'd2, R_D = 3'd3, R_E = 3'd4;
  // code step sub-states
  localparam logic [2:0] C_MID = 3'd0, C_LO = 3'd1, C_HI = 3'd2, C_DEC = 3'd3;
  // calibration sub-states
  localparam logic [2:0] K_LOW = 3'd0, K_LO = 3'd1, K_HIW = 3'd2, K_HI = 3'd3, K_CALC = 3'd4;

  // The range preference and the nearer code compare products; each is read as a quotient that a
  // restoring divider takes while the count runs, so that no multiplier sits between two
  // registers at 100 MHz at the slow corner, and each decision still lands in the cycle after
  // its count. A lane starts again when its operand or M moves and is ready 15 cycles later,
  // well inside a count; a decision whose quotient is not ready waits for it.
  //   lane 0: c8 fc_count <= ct2^2  <=>  fc_count <= ct2^2 / c8      (T nearer code 4 of r than of r - 1)
  //   (ct4 - c_lo) c_hi < (c_hi - ct4) c_lo, code lo the nearer in frequency, <=>
  //   ct4 (c_lo + c_hi) < 2 c_lo c_hi  <=>
  //   lane 1: c_hi > ct4 c_lo / (2 c_lo - ct4), with 2 c_lo > ct4   (c_hi the newer count)
  //   lane 2: c_lo > ct4 c_hi / (2 c_hi - ct4), with 2 c_hi > ct4   (c_lo the newer count)
  logic [2:0][11:0] dv_op, dv_op_q, dv_quo, dv_low;
  logic [2:0][1:0]  dv_m_q;
  logic [2:0][20:0] dv_num;                    // below 2^21
  logic [2:0][12:0] dv_den, dv_rem;            // the remainder stays below the divisor
  logic [2:0][13:0] dv_try;
  logic [2:0][3:0]  dv_n;
  logic [2:0]       dv_pos, dv_sat, dv_valid;
  logic             rd_pend;
  logic             near_lo_1, near_lo_2, band_low;
  assign dv_op[0] = c8;
  assign dv_op[1] = c_lo;
  assign dv_op[2] = c_hi;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      dv_op_q <= '0;
      dv_m_q  <= '0;
      dv_num  <= '0;
      dv_den  <= '0;
      dv_rem  <= '0;
      dv_low  <= '0;
      dv_quo  <= '0;
      dv_n    <= '0;
      dv_pos  <= '0;
      dv_sat  <= '0;
    end else begin
      for (int k = 0; k < 3; k++) begin
        if (dv_op[k] != dv_op_q[k] || m != dv_m_q[k]) begin
          dv_op_q[k] <= dv_op[k];              // operand moved: start again
          dv_m_q[k]  <= m;
          dv_n[k]    <= 4'd0;
        end else if (dv_n[k] == 4'd0) begin
          if (k == 0) begin
            dv_num[k] <= 21'd1024 << {dv_m_q[k], 1'b0};
            dv_den[k] <= {1'b0, dv_op_q[k]};
            dv_pos[k] <= dv_op_q[k] != 12'd0;
          end else begin
            dv_num[k] <= 21'(dv_op_q[k]) << (6 + dv_m_q[k]);
            dv_den[k] <= {dv_op_q[k], 1'b0} - (13'd64 << dv_m_q[k]);
            dv_pos[k] <= {dv_op_q[k], 1'b0} > (13'd64 << dv_m_q[k]);
          end
          dv_n[k] <= 4'd1;
        end else if (dv_n[k] == 4'd1) begin
          dv_sat[k] <= 25'(dv_num[k]) >= {dv_den[k], 12'd0};
          dv_rem[k] <= 13'(dv_num[k] >> 12);   // below the divisor unless saturated
          dv_low[k] <= 12'(dv_num[k]);
          dv_quo[k] <= '0;
          dv_n[k]   <= 4'd2;
        end else if (dv_n[k] != 4'd14) begin
          if (dv_try[k] >= {1'b0, dv_den[k]}) begin
            dv_rem[k] <= 13'(dv_try[k] - {1'b0, dv_den[k]});
            dv_quo[k] <= (dv_quo[k] << 1) | 12'd1;
          end else begin
            dv_rem[k] <= 13'(dv_try[k]);
            dv_quo[k] <= dv_quo[k] << 1;
          end
          dv_low[k] <= dv_low[k] << 1;
          dv_n[k]   <= dv_n[k] + 4'd1;
        end
      end
    end
  end

  // the remainder with the dividend's next bit; a lane's quotient stands for the operands as
  // they are now
  always_comb
    for (int k = 0; k < 3; k++) begin
      dv_try[k]   = {dv_rem[k], 1'(dv_low[k] >> 11)};
      dv_valid[k] = (dv_n[k] == 4'd14) && dv_op[k] == dv_op_q[k] && m == dv_m_q[k];
    end
  assign band_low  = !dv_pos[0] || dv_sat[0] || fc_count <= dv_quo[0];
  assign near_lo_1 = dv_pos[1] && !dv_sat[1] && c_hi > dv_quo[1];
  assign near_lo_2 = dv_pos[2] && !dv_sat[2] && c_lo > dv_quo[2];

  // next bracket after a mid measurement
  logic        mid_fast;
  logic [3:0]  lo_n, hi_n;
  logic        vlo_n, vhi_n;
  assign mid_fast = (fc_count <= ct4);         // f(mid) >= 8 fref
  assign lo_n  = mid_fast ? code : lo;
  assign hi_n  = mid_fast ? hi : code;
  assign vlo_n = mid_fast | v_lo;
  assign vhi_n = ~mid_fast | v_hi;

  task automatic measure(input logic wait_edge, input logic long_count);
    fc_go      <= 1'b1;
    fc_wait    <= wait_edge;
    fc_periods <= long_count ? p4 : p2;
  endtask

  task automatic restart();
    state    <= S_RESET;
    sub      <= '0;
    tmr      <= '0;
    ring_en_q <= 1'b0;
    preset_q <= 1'b1;
    psel_q   <= 4'd4;                          // vmid
    cp_en_q  <= 1'b0;
    inj_en_q <= 1'b0;
    slow_q   <= 1'b0;
    open_req <= 1'b1;
    range_limit <= 1'b0;
    rd_pend  <= 1'b0;
  endtask

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= S_RESET;
      sub         <= '0;
      tmr         <= '0;
      acq_tmr     <= '0;
      ring_en_q   <= 1'b0;
      preset_q    <= 1'b1;
      psel_q      <= 4'd4;
      ics_q       <= 3'd3;
      cp_en_q     <= 1'b0;
      inj_en_q    <= 1'b0;
      slow_q      <= 1'b0;
      open_req    <= 1'b1;
      range_limit <= 1'b0;
      rng         <= 2'd2;
      code        <= 4'd8;
      lo          <= 4'd0;
      hi          <= 4'd8;
      r_sel       <= 2'd0;
      c_lo        <= '0;
      c_hi        <= '0;
      c8          <= '0;
      c_prev      <= '0;
      v_lo        <= 1'b0;
      v_hi        <= 1'b0;
      n_lo        <= '0;
      n_mid       <= '0;
      n_hi        <= '0;
      cause       <= CAUSE_NONE;
      retried     <= 1'b0;
      held_hi     <= '0;
      held_lo     <= '0;
      holdoff     <= '0;
      fc_go       <= 1'b0;
      fc_wait     <= 1'b1;
      fc_periods  <= 6'd2;
      gc_start    <= 1'b0;
      rd_pend     <= 1'b0;
    end else begin
      fc_go    <= 1'b0;
      gc_start <= 1'b0;

      if (!enable) begin
        restart();
        cause   <= CAUSE_NONE;
        retried <= 1'b0;
      end else if (lor_s && state != S_HOLD && state != S_FAIL) begin
        // reference lost: hold vctrl, ring free-runs; restart once it is back
        state     <= S_HOLD;
        ring_en_q <= 1'b1;
        preset_q  <= 1'b0;
        cp_en_q   <= 1'b0;
        inj_en_q  <= 1'b0;
        open_req  <= 1'b1;
      end else if (ring_stop && state != S_FAIL) begin
        restart();                             // stalled ring: reset it, search again
      end else begin
        case (state)
          S_RESET: begin
            ring_en_q <= 1'b0;
            rng       <= force_band ? f_rng : 2'd2;
            code      <= force_band ? f_code : 4'd8;
            tmr       <= tmr + 16'd1;
            if (tmr >= 16'(T_RESET - 1)) begin
              state     <= S_FREE;
              tmr       <= '0;
              ring_en_q <= 1'b1;
            end
          end

          S_FREE: begin
            tmr <= tmr + 16'd1;
            if (tmr >= 16'(T_FREE - 1)) begin
              tmr <= '0;
              if (force_band) begin
                state  <= S_FPRESET;
                psel_q <= f_psel;
                ics_q  <= f_ics;
              end else begin
                state <= S_RANGE;
                sub   <= R_A;
                measure(1'b1, 1'b0);           // range 2 at code 8
              end
            end
          end

          // range: the highest at code 8 not above 8 fref, or the one below where it puts
          // the target nearer code 4; each count starts a whole div128 period after the change,
          // so the range's step (30 to 40 %) does not bias it
          S_RANGE: if (fc_done || rd_pend) begin
            case (sub)
              R_A: begin
                c_prev <= fc_count;
                if (fc_count >= ct2) begin rng <= 2'd3; sub <= R_B; end
                else                 begin rng <= 2'd1; sub <= R_C; end
                measure(1'b1, 1'b0);
              end
              R_B: begin
                r_sel <= (fc_count >= ct2) ? 2'd3 : 2'd2;
                c8    <= (fc_count >= ct2) ? fc_count : c_prev;
                rng   <= (fc_count >= ct2) ? 2'd2 : 2'd1;
                code  <= 4'd0;
                sub   <= R_D;
                measure(1'b1, 1'b0);
              end
              R_C: begin
                if (fc_count >= ct2) begin
                  r_sel <= 2'd1;
                  c8    <= fc_count;
                  rng   <= 2'd0;
                  code  <= 4'd0;
                  sub   <= R_D;
                end else begin
                  rng <= 2'd0;
                  sub <= R_E;
                end
                measure(1'b1, 1'b0);
              end
              R_E: begin
                if (fc_count >= ct2) begin
                  r_sel <= 2'd0;
                  state <= S_CODE;
                  sub   <= C_MID;
                  lo    <= 4'd0;
                  hi    <= 4'd8;
                  c_hi  <= fc_count << 1;
                  v_lo  <= 1'b0;
                  v_hi  <= 1'b1;
                  code  <= 4'd4;
                  measure(1'b1, 1'b1);
                end else begin
                  state <= S_FAIL;
                  cause <= CAUSE_SLOW;
                end
              end
              default: if (!dv_valid[0]) begin   // R_D: range r - 1 at code 0
                rd_pend <= 1'b1;                // its quotient not ready: wait for it
              end else begin
                rd_pend <= 1'b0;
                state <= S_CODE;
                sub   <= C_MID;
                lo    <= 4'd0;
                hi    <= 4'd8;
                code  <= 4'd4;
                if (fc_count <= ct2 && band_low) begin
                  rng  <= r_sel - 2'd1;
                  c_lo <= fc_count << 1;
                  v_lo <= 1'b1;
                  v_hi <= 1'b0;
                end else begin
                  rng  <= r_sel;
                  c_hi <= c8 << 1;
                  v_lo <= 1'b0;
                  v_hi <= 1'b1;
                end
                measure(1'b1, 1'b1);
              end
            endcase
          end

          // code: binary over 0..8, then the nearer of the two bracketing codes
          S_CODE: begin
            if (sub == C_DEC && (c_lo > ct4 || c_hi < ct4 || dv_valid[1] || dv_valid[2])) begin
              state  <= S_CAL;
              sub    <= K_LOW;
              tmr    <= '0;
              preset_q <= 1'b1;
              psel_q <= 4'd0;                  // vlo
              if (c_lo > ct4) begin
                if (rng == 2'd3) begin state <= S_FAIL; cause <= CAUSE_FAST; end
                else begin code <= lo; n_mid <= c_lo; end
              end else if (c_hi < ct4) begin
                code  <= hi;
                n_mid <= c_hi;
              end else begin
                code  <= (dv_valid[1] ? near_lo_1 : near_lo_2) ? lo : hi;
                n_mid <= (dv_valid[1] ? near_lo_1 : near_lo_2) ? c_lo : c_hi;  // its count at vmid
              end
            end else if (sub == C_DEC) begin
              // neither quotient ready: wait for the one of the older count
            end else if (fc_done) begin
              case (sub)
                C_MID: begin
                  lo <= lo_n;
                  hi <= hi_n;
                  v_lo <= vlo_n;
                  v_hi <= vhi_n;
                  if (mid_fast) c_lo <= fc_count;
                  else          c_hi <= fc_count;
                  if (hi_n - lo_n > 4'd1) begin
                    code <= (lo_n + hi_n) >> 1;
                    measure(1'b0, 1'b1);
                  end else if (!vlo_n) begin
                    code <= lo_n;
                    sub  <= C_LO;
                    measure(1'b0, 1'b1);
                  end else if (!vhi_n) begin
                    code <= hi_n;
                    sub  <= C_HI;
                    measure(1'b0, 1'b1);
                  end else begin
                    sub <= C_DEC;
                  end
                end
                C_LO: begin
                  c_lo <= fc_count;
                  v_lo <= 1'b1;
                  if (!v_hi) begin
                    code <= hi;
                    sub  <= C_HI;
                    measure(1'b0, 1'b1);
                  end else begin
                    sub <= C_DEC;
                  end
                end
                default: begin                  // C_HI
                  c_hi <= fc_count;
                  v_hi <= 1'b1;
                  sub  <= C_DEC;
                end
              endcase
            end
          end

          // gain: counts at vlo and vhi (vmid's is the search's), then ics and the preset level
          S_CAL: begin
            case (sub)
              K_LOW, K_HIW: begin
                tmr <= tmr + 16'd1;
                if (tmr >= 16'(T_PRESET - 1)) begin
                  tmr <= '0;
                  sub <= (sub == K_LOW) ? K_LO : K_HI;
                  measure(1'b1, 1'b1);
                end
              end
              K_LO: if (fc_done) begin
                n_lo   <= fc_count;
                psel_q <= 4'd8;                // vhi
                sub    <= K_HIW;
              end
              K_HI: if (fc_done) begin
                n_hi     <= fc_count;
                gc_start <= 1'b1;
                sub      <= K_CALC;
              end
              default: if (gc_done) begin
                ics_q  <= gc_ics;
                psel_q <= (gc_psel > 4'd8) ? 4'd8 : gc_psel;
                state  <= S_PRESET;
                tmr    <= '0;
              end
            endcase
          end

          S_PRESET, S_FPRESET: begin
            tmr <= tmr + 16'd1;
            if ((state == S_PRESET  && tmr >= 16'(T_PRESET - 1)) ||
                (state == S_FPRESET && tmr >= {8'd0, f_wait})) begin
              state   <= S_ALIGN;
              sub     <= '0;
              tmr     <= '0;
              acq_tmr <= '0;
              open_req <= 1'b0;
            end
          end

          // align: open_n low holds sel on the reference; released on a falling ref edge.
          // inj_en is already high: rp_div8 forces sel off while inj_en is low, which would
          // close the select at the release, before the reference's rising edge
          S_ALIGN: begin
            cp_en_q  <= 1'b0;
            inj_en_q <= 1'b1;
            if (sub == 3'd0) begin
              open_req <= 1'b0;
              tmr      <= tmr + 16'd1;
              if (tmr >= 16'(T_ALIGN - 1)) begin
                open_req <= 1'b1;
                sub      <= 3'd1;
              end
            end else begin
              state    <= S_ACQ;
              inj_en_q <= 1'b1;
              cp_en_q  <= 1'b1;
              slow_q   <= 1'b1;
              preset_q <= 1'b0;
            end
          end

          S_ACQ: begin
            acq_tmr <= acq_tmr + 10'd1;
            if (lock) begin
              state   <= S_TRACK;
              retried <= 1'b0;
              held_hi <= '0;
              held_lo <= '0;
              holdoff <= '0;
            end else if (acq_tmr >= 10'(T_LOCK - 1)) begin
              if (!retried) begin
                retried <= 1'b1;
                restart();
              end else begin
                state    <= S_FAIL;
                cause    <= CAUSE_LOCK;
                cp_en_q  <= 1'b0;
                inj_en_q <= 1'b0;
              end
            end else if (skip_s) begin
              state    <= S_ALIGN;           // repeat the align step, keeping vctrl
              sub      <= '0;
              tmr      <= '0;
              open_req <= 1'b0;
              cp_en_q  <= 1'b0;
            end
          end

          // tracking: re-centre the code through the slow lines, never across ranges
          S_TRACK: begin
            if (!lock) begin
              restart();                       // preset vctrl, search again
            end else begin
              if (!vc_lo_s && !vc_hi_s) range_limit <= 1'b0;
              if (holdoff != '0) begin
                holdoff <= holdoff - 14'd1;
                held_hi <= '0;
                held_lo <= '0;
              end else if (recentre_hold) begin
                held_hi <= '0;
                held_lo <= '0;
              end else begin
                held_hi <= vc_hi_s ? held_hi + 7'd1 : 7'd0;
                held_lo <= vc_lo_s ? held_lo + 7'd1 : 7'd0;
                if (vc_hi_s && held_hi >= 7'(T_HELD - 1)) begin
                  held_hi <= '0;
                  if (code == 4'd0) range_limit <= 1'b1;
                  else begin
                    code    <= code - 4'd1;    // one faster
                    holdoff <= 14'(T_HOLDOFF);
                  end
                end else if (vc_lo_s && held_lo >= 7'(T_HELD - 1)) begin
                  held_lo <= '0;
                  if (code == 4'd8) range_limit <= 1'b1;
                  else begin
                    code    <= code + 4'd1;    // one slower
                    holdoff <= 14'(T_HOLDOFF);
                  end
                end
              end
            end
          end

          S_HOLD: begin
            if (!lor_s) restart();
          end

          default: begin                       // S_FAIL: stays until enable falls or reset
            ring_en_q <= 1'b1;
            preset_q  <= 1'b1;
            psel_q    <= 4'd4;
            cp_en_q   <= 1'b0;
            inj_en_q  <= 1'b0;
            slow_q    <= 1'b0;
            open_req  <= 1'b1;
          end
        endcase
      end
    end
  end

  // the detector's clear comes from a flop, never from a state decode that can glitch
  logic lk_en_q;
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) lk_en_q <= 1'b0;
    else        lk_en_q <= (state == S_ACQ || state == S_TRACK);
  assign lk_en = lk_en_q & ~lor;

  // open_n changes on the falling reference edge
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) open_n <= 1'b1;
    else        open_n <= open_req;

  // --- outputs
  always_comb
    for (int i = 0; i < 8; i++) th[i] = (code > 4'(i));

  assign ring_en  = ring_en_q;
  assign slow     = slow_q;
  assign inj_en   = inj_en_q & ~lor & ~ring_stop;
  assign cp_en    = cp_en_q & ~lor & ~ring_stop;
  assign preset   = preset_q;
  assign psel     = psel_q;
  assign ics      = ics_q;
  assign cal_fail = (state == S_FAIL);

  rp_regs u_regs (
      .clk(ref_clk), .rst_n, .we(reg_we), .addr(reg_addr), .wdata(reg_wdata), .rdata(reg_rdata),
      .enable, .force_band, .recentre_hold, .m, .f_rng, .f_code, .f_psel, .f_ics, .f_wait,
      .state(state), .lock, .cal_fail, .cause, .lor, .ring_stop, .range_limit,
      .vc_lo(vc_lo_s), .vc_hi(vc_hi_s), .retried, .rng, .code, .ics(ics_q), .psel(psel_q),
      .n_lo, .n_hi
  );

endmodule
