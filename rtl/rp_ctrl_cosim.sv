// rp_ctrl_cosim: rp_ctrl with one input and one output vector for ngspice's d_cosim (vlnggen reorders ports).

`timescale 1ps / 1ps

module rp_ctrl_cosim (
    input  logic [19:0] in,
    output logic [27:0] out
);
  // in  = {reg_wdata[7:0], reg_addr[3:0], reg_we, skip, vc_hi, vc_lo, near, div128, rst_n, ref}
  // out = {range_limit, ring_stop, lor, cal_fail, lock, ics[2:0], psel[3:0], preset, cp_en,
  //        inj_en, open_n, slow, th[7:0], rng[1:0], ring_en}
  logic [7:0] rdata_unused;

  rp_ctrl u_ctrl (
      .ref_clk    (in[0]),
      .rst_n      (in[1]),
      .div128     (in[2]),
      .near       (in[3]),
      .vc_lo      (in[4]),
      .vc_hi      (in[5]),
      .skip       (in[6]),
      .reg_we     (in[7]),
      .reg_addr   (in[11:8]),
      .reg_wdata  (in[19:12]),
      .ring_en    (out[0]),
      .rng        (out[2:1]),
      .th         (out[10:3]),
      .slow       (out[11]),
      .open_n     (out[12]),
      .inj_en     (out[13]),
      .cp_en      (out[14]),
      .preset     (out[15]),
      .psel       (out[19:16]),
      .ics        (out[22:20]),
      .lock       (out[23]),
      .cal_fail   (out[24]),
      .lor        (out[25]),
      .ring_stop  (out[26]),
      .range_limit(out[27]),
      .reg_rdata  (rdata_unused)
  );

endmodule
