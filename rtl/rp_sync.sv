// rp_sync: two-flop synchroniser of one level into the clock's domain.

`timescale 1ps / 1ps

module rp_sync (
    input  logic clk,
    input  logic rst_n,
    input  logic d,
    output logic q
);
  logic s1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      s1 <= 1'b0;
      q  <= 1'b0;
    end else begin
      s1 <= d;
      q  <= s1;
    end
  end

endmodule
