// rp_lockdet: lock after 16 consecutive near samples on ref, loss after 4 misses, cleared while en is low.

`timescale 1ps / 1ps

module rp_lockdet (
    input  logic [2:0] in,
    output logic [0:0] out
);
  localparam int unsigned NHIT = 16;  // consecutive near samples to declare lock
  localparam int unsigned NMISS = 4;  // consecutive misses to drop lock

  logic ref_clk, near, en;  // one vector each way: vlnggen reorders scalar ports
  assign ref_clk = in[0];
  assign near    = in[1];
  assign en      = in[2];

  logic [4:0] hit;   // 0..16
  logic [2:0] miss;  // 0..4
  logic       lock_q;

  always_ff @(posedge ref_clk or negedge en) begin
    if (!en) begin
      hit    <= '0;
      miss   <= '0;
      lock_q <= 1'b0;
    end else if (near) begin
      miss <= '0;
      if (hit != 5'(NHIT)) hit <= hit + 5'd1;
      if (hit == 5'(NHIT - 1)) lock_q <= 1'b1;
    end else begin
      hit <= '0;
      if (miss != 3'(NMISS)) miss <= miss + 3'd1;
      if (miss == 3'(NMISS - 1)) lock_q <= 1'b0;
    end
  end

  assign out[0] = lock_q & en;

endmodule
