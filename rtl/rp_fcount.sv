// rp_fcount: gated frequency counter, reference cycles over a set number of div128 periods.

`timescale 1ps / 1ps

module rp_fcount (
    input  logic        clk,         // ref
    input  logic        rst_n,
    input  logic        edge_p,      // div128 rising edge, synchronised (one-cycle pulse)
    input  logic        go,          // start a count
    input  logic        wait_edge,   // 1: start at the next edge; 0: from the last edge
    input  logic [5:0]  periods,     // div128 periods to count over (1..32)
    output logic        done,        // one-cycle pulse, count valid from here
    output logic [11:0] count
);
  logic        busy, armed;
  logic [5:0]  n;
  logic [11:0] cnt;
  logic [5:0]  since;  // cycles since the last edge, for a count chained on the previous one

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy  <= 1'b0;
      armed <= 1'b0;
      done  <= 1'b0;
      n     <= '0;
      cnt   <= '0;
      count <= '0;
      since <= '0;
    end else begin
      done  <= 1'b0;
      since <= edge_p ? 6'd0 : (since != 6'h3f ? since + 6'd1 : since);
      if (go) begin
        busy  <= 1'b1;
        armed <= wait_edge;
        n     <= '0;
        cnt   <= wait_edge ? 12'd0 : {6'd0, since} + 12'd1;
      end else if (busy) begin
        if (armed) begin
          if (edge_p) armed <= 1'b0;
        end else begin
          if (cnt != 12'hfff) cnt <= cnt + 12'd1;  // saturates; the watchdog sees a stop
          if (edge_p) begin
            n <= n + 6'd1;
            if (n + 6'd1 == periods) begin
              busy  <= 1'b0;
              done  <= 1'b1;
              count <= (cnt != 12'hfff) ? cnt + 12'd1 : cnt;
            end
          end
        end
      end
    end
  end

endmodule
