// rp_lor: loss-of-reference detector clocked by div128, watching a ref-clocked toggle flop.

`timescale 1ps / 1ps

module rp_lor (
    input  logic div128,
    input  logic clr_n,  // low while the ring is held (ring_en low) and in reset
    input  logic tog,    // toggled by ref 2 to 3 ref cycles after each div128 rise: steady here
    output logic lor
);
  logic       s1, armed;
  logic [1:0] miss, seen;

  always_ff @(posedge div128 or negedge clr_n) begin
    if (!clr_n) begin
      s1    <= 1'b0;
      armed <= 1'b0;
      miss  <= '0;
      seen  <= '0;
      lor   <= 1'b0;
    end else begin
      s1    <= tog;
      armed <= 1'b1;                      // the first edge only takes a sample
      if (armed && tog == s1) begin
        seen <= '0;
        if (miss != 2'd2) miss <= miss + 2'd1;
        if (miss == 2'd1) lor <= 1'b1;     // no toggle for two div128 periods
      end else if (armed) begin
        miss <= '0;
        if (seen != 2'd2) seen <= seen + 2'd1;
        if (seen == 2'd1) lor <= 1'b0;     // ref back for two periods
      end
    end
  end

endmodule
