`timescale 1ns / 1ps

// Write port. wr_en crosses into the reference domain through two flops, and its synchronised
// rising edge takes address and data, which the writer holds steady by then.
module regs (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       wr_en_i,
  input  logic [2:0] wr_addr_i,
  input  logic [7:0] wr_data_i,
  output logic       point_write_o,
  output logic [2:0] point_o,
  output logic       code_write_o,
  output logic [2:0] code_index_o,
  output logic [4:0] code_o,
  output logic       code_valid_o,
  output logic       forget_o,
  output logic       search_on_loss_o
);

  localparam logic [2:0] ADDR_POINT   = 3'd0;
  localparam logic [2:0] ADDR_CODE    = 3'd1;
  localparam logic [2:0] ADDR_CONTROL = 3'd6;
  localparam int         POINTS       = 5;

  logic [2:0] sync_q;
  logic       search_on_loss_q;
  logic       write;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) sync_q <= '0;
    else         sync_q <= {sync_q[1:0], wr_en_i};
  end

  assign write = sync_q[1] & ~sync_q[2];

  // decode
  assign point_write_o = write && wr_addr_i == ADDR_POINT && wr_data_i < 8'(POINTS);
  assign point_o       = wr_data_i[2:0];

  assign code_write_o  = write && wr_addr_i >= ADDR_CODE && wr_addr_i < ADDR_CODE + 3'(POINTS);
  assign code_index_o  = wr_addr_i - ADDR_CODE;
  assign code_o        = wr_data_i[4:0];
  assign code_valid_o  = wr_data_i[7];

  assign forget_o      = write && wr_addr_i == ADDR_CONTROL && wr_data_i[0];

  // control register
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni)                                 search_on_loss_q <= 1'b0;
    else if (write && wr_addr_i == ADDR_CONTROL) search_on_loss_q <= wr_data_i[1];
  end

  assign search_on_loss_o = search_on_loss_q;

endmodule
