// rp_lor: loss-of-reference detector clocked by div128, watching a ref-clocked toggle flop.

`timescale 1ps / 1ps

module rp_lor (
    input  logic div128,
    input  logic rst_n,
    input  logic tog,    // toggled by ref once each div128 period while ref runs
    output logic lor
);
  logic       s1, s2, prev;
  logic [1:0] miss, seen;

  always_ff @(posedge div128 or negedge rst_n) begin
    if (!rst_n) begin
      s1   <= 1'b0;
      s2   <= 1'b0;
      prev <= 1'b0;
      miss <= '0;
      seen <= '0;
      lor  <= 1'b0;
    end else begin
      s1   <= tog;
      s2   <= s1;
      prev <= s2;
      if (s2 == prev) begin
        seen <= '0;
        if (miss != 2'd2) miss <= miss + 2'd1;
        if (miss == 2'd1) lor <= 1'b1;     // no toggle for two div128 periods
      end else begin
        miss <= '0;
        if (seen != 2'd2) seen <= seen + 2'd1;
        if (seen == 2'd1) lor <= 1'b0;     // ref back for two periods
      end
    end
  end

endmodule
