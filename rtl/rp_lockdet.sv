// rp_lockdet: Rockphase lock detector (part of rp_ctrl; also co-simulated alone in the
// transistor loop through ngspice's d_cosim and Verilator).
//
// Ports are one input vector and one output vector, because ngspice's vlnggen reorders
// scalar ports:
//   in[0] = ref   reference clock (the detector's only clock)
//   in[1] = near  rp_pfd's flag: the previous comparison's edges were within about 50 ps
//   in[2] = en    active high; en low clears the counters and lock at once (asynchronous)
//   out[0] = lock
//
// Rule, on each rising edge of ref while en is high:
//   near = 1: miss <= 0; hit <= min(hit + 1, 16); lock <= 1 on the edge that samples the
//             16th consecutive near (hit was 15), and stays 1.
//   near = 0: hit  <= 0; miss <= min(miss + 1, 4); lock <= 0 on the edge that samples the
//             4th consecutive miss (miss was 3).
// So lock rises on the 16th consecutive near sample and falls on the 4th consecutive miss;
// one to three misses while locked only restart the hit count. The hit count saturates at 16
// (5 bits), the miss count at 4 (3 bits).
//
// Known state: no reset port besides en. The registers clear on the fall of en (asynchronous
// clear, a level-sensitive reset pin in the flops) and on every ref edge while en is low, and the
// output is gated by en, so lock reads 0 from time 0 while en is low, and the state is clear once
// en has fallen or ref has ticked with en low. The sequencer raises en after a ref edge, so the
// release is synchronous to ref. (Checked in Verilator with randomised initial registers.)

`timescale 1ps / 1ps

module rp_lockdet (
    input  logic [2:0] in,
    output logic [0:0] out
);
  localparam int unsigned NHIT = 16;  // consecutive near samples to declare lock
  localparam int unsigned NMISS = 4;  // consecutive misses to drop lock

  logic ref_clk, near, en;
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
