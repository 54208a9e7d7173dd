`timescale 1ns / 1ps

// Band code and valid bit of each DVFS point
module code_table (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       forget_i,
  input  logic       write_i,
  input  logic [2:0] write_index_i,
  input  logic [4:0] write_code_i,
  input  logic       write_valid_i,
  input  logic       store_i,
  input  logic [2:0] store_index_i,
  input  logic [4:0] store_code_i,
  input  logic       store_valid_i,
  input  logic [2:0] read_index_i,
  output logic [4:0] read_code_o,
  output logic       read_valid_o
);

  localparam int POINTS = 5;

  logic [4:0] code_q [POINTS];
  logic       valid_q [POINTS];

  // A register write wins over a store from the sequencer in the same cycle, so the writer has
  // the last word on a point.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      for (int i = 0; i < POINTS; i++) begin
        code_q[i]  <= '0;
        valid_q[i] <= 1'b0;
      end
    end else begin
      for (int i = 0; i < POINTS; i++) begin
        if (forget_i) begin
          valid_q[i] <= 1'b0;
        end else if (write_i && write_index_i == 3'(i)) begin
          code_q[i]  <= write_code_i;
          valid_q[i] <= write_valid_i;
        end else if (store_i && store_index_i == 3'(i)) begin
          if (store_valid_i) code_q[i] <= store_code_i;
          valid_q[i] <= store_valid_i;
        end
      end
    end
  end

  // read
  always_comb begin
    read_code_o  = '0;
    read_valid_o = 1'b0;
    for (int i = 0; i < POINTS; i++) begin
      if (read_index_i == 3'(i)) begin
        read_code_o  = code_q[i];
        read_valid_o = valid_q[i];
      end
    end
  end

endmodule
