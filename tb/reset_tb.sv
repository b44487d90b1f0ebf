// reset_tb: rp_ctrl in Icarus from power-up; counts output bits that are unknown after reset.

`timescale 1ps / 1ps

module reset_tb;
  logic       ref_clk = 1'b0, rst_n, div128 = 1'b0;
  logic       near = 1'b0, vc_lo = 1'b0, vc_hi = 1'b0, skip = 1'b0;
  logic       reg_we = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;

  logic       ring_en, slow, open_n, inj_en, cp_en, preset, lock, cal_fail, lor, ring_stop;
  logic       range_limit;
  logic [1:0] rng;
  logic [7:0] th, reg_rdata;
  logic [3:0] psel;
  logic [2:0] ics;

  rp_ctrl dut (.*);

  always #5000 ref_clk = ~ref_clk;     // 100 MHz
  always #80000 div128 = ~div128;      // 6.25 MHz: a ring at 800 MHz

  wire [41:0] outs = {ring_en, rng, th, slow, open_n, inj_en, cp_en, preset, psel, ics, lock,
                      cal_fail, lor, ring_stop, range_limit, reg_rdata};

  int unknown = 0, checks = 0;

  task automatic check(input string when);
    int n;
    n = 0;
    for (int i = 0; i < $bits(outs); i++) if ($isunknown(outs[i])) n++;
    checks++;
    if (n > unknown) unknown = n;
    if (n != 0) $display("unknown output bits %0d %s: %b", n, when, outs);
  endtask

  initial begin
    #1 rst_n = 1'b0;                 // power-up: unknown, then reset asserted
    #2000 check("in reset, before any clock");
    repeat (3) @(posedge ref_clk);
    #1000 check("in reset, after three clocks");
    rst_n = 1'b1;
    for (int a = 0; a < 16; a++) begin       // every register address reads known
      reg_addr = 4'(a);
      #100 check($sformatf("after release, address %0d", a));
    end
    reg_addr = 4'd0;
    repeat (200) begin
      @(posedge ref_clk);
      #1000 check("after release");
    end
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
