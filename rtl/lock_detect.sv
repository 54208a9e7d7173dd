`timescale 1ns / 1ps

// Lock flag from the detector's late level. Lock rises after COUNT consecutive late-low samples
// taken while enable_i is high, but not before settled_i, and falls when LOSS_LATE of the last
// LOSS_WINDOW samples are late. late is asynchronous to the reference, so it is synchronised and
// both qualifiers are delayed alongside it to keep each sample paired with the state it was
// taken in.
module lock_detect #(
  parameter int COUNT       = 32,
  parameter int LOSS_WINDOW = 8,
  parameter int LOSS_LATE   = 4
) (
  input  logic clk_i,
  input  logic rst_ni,
  input  logic late_i,
  input  logic enable_i,
  input  logic settled_i,
  input  logic clear_i,
  output logic lock_o,
  output logic rise_o,
  output logic loss_o
);

  localparam int COUNT_WIDTH = $clog2(COUNT);
  localparam int SUM_WIDTH   = $clog2(LOSS_WINDOW + 1);

  logic [1:0]             late_sync_q;
  logic [1:0]             enable_q;
  logic [1:0]             settled_q;
  logic [COUNT_WIDTH-1:0] count_q;
  logic                   lock_q;
  logic [LOSS_WINDOW-2:0] history_q;

  logic                   late;
  logic                   valid;
  logic                   full;
  logic [LOSS_WINDOW-1:0] window;
  logic [SUM_WIDTH-1:0]   late_sum;

  assign late   = late_sync_q[1];
  assign valid  = enable_q[1];
  assign full   = count_q == COUNT_WIDTH'(COUNT - 1);
  assign window = {history_q[LOSS_WINDOW-2:0], late};

  // late samples in the window
  always_comb begin
    late_sum = '0;
    for (int i = 0; i < LOSS_WINDOW; i++) late_sum = late_sum + SUM_WIDTH'(window[i]);
  end

  assign rise_o = !lock_q && valid && settled_q[1] && !late && full;
  assign loss_o = lock_q && late_sum >= SUM_WIDTH'(LOSS_LATE);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) late_sync_q <= '0;
    else         late_sync_q <= {late_sync_q[0], late_i};
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      enable_q  <= '0;
      settled_q <= '0;
      count_q   <= '0;
      lock_q    <= 1'b0;
      history_q <= '0;
    end else if (clear_i) begin
      enable_q  <= '0;
      settled_q <= '0;
      count_q   <= '0;
      lock_q    <= 1'b0;
      history_q <= '0;
    end else begin
      enable_q  <= {enable_q[0], enable_i};
      settled_q <= {settled_q[0], settled_i};
      history_q <= rise_o ? '0 : window[LOSS_WINDOW-2:0];

      if (rise_o)      lock_q <= 1'b1;
      else if (loss_o) lock_q <= 1'b0;

      // a full count waits there for settled
      if (lock_q || !valid || late || rise_o) count_q <= '0;
      else if (!full)                         count_q <= count_q + 1'b1;
    end
  end

  assign lock_o = lock_q;

endmodule
