`timescale 1ns / 1ps

// pomrel_ctrl with one input and one output vector for ngspice's d_cosim.
// in  = {rst_n, clk_ref, fb, late, wr_en, wr_addr[2:0], wr_data[7:0]}   in[15] is rst_n
// out = {band[4:0], seg[6:0], bin[1:0], m[3:0], pre, gear, cp_en, pfd_rst, div_rst, out_en,
//        lock, lol}                                                      out[25] is band[4]
module pomrel_cosim (
  input  logic [15:0] in,
  output logic [25:0] out
);

  pomrel_ctrl u_ctrl (
    .rst_ni    (in[15]),
    .clk_ref_i (in[14]),
    .fb_i      (in[13]),
    .late_i    (in[12]),
    .wr_en_i   (in[11]),
    .wr_addr_i (in[10:8]),
    .wr_data_i (in[7:0]),
    .band_o    (out[25:21]),
    .seg_o     (out[20:14]),
    .bin_o     (out[13:12]),
    .m_o       (out[11:8]),
    .pre_o     (out[7]),
    .gear_o    (out[6]),
    .cp_en_o   (out[5]),
    .pfd_rst_o (out[4]),
    .div_rst_o (out[3]),
    .out_en_o  (out[2]),
    .lock_o    (out[1]),
    .lol_o     (out[0])
  );

endmodule
