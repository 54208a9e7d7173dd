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
    .rst_n   (in[15]),
    .clk_ref (in[14]),
    .fb      (in[13]),
    .late    (in[12]),
    .wr_en   (in[11]),
    .wr_addr (in[10:8]),
    .wr_data (in[7:0]),
    .band    (out[25:21]),
    .seg     (out[20:14]),
    .bin     (out[13:12]),
    .m       (out[11:8]),
    .pre     (out[7]),
    .gear    (out[6]),
    .cp_en   (out[5]),
    .pfd_rst (out[4]),
    .div_rst (out[3]),
    .out_en  (out[2]),
    .lock    (out[1]),
    .lol     (out[0])
  );

endmodule
