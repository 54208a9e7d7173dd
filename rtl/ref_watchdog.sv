`timescale 1ns / 1ps

// Watchdog on the reference, clocked by fb. A Gray count of ref rises crosses into the fb domain,
// and we flag the reference as lost once EDGES fb rises pass with no change in it. The flag drives
// lock and lol directly because the ref-domain logic stops with the reference. It is held until
// the ref domain has seen it and acknowledged it, so a reference that comes back cannot hide the
// loss.
module ref_watchdog #(
  parameter int EDGES = 8
) (
  input  logic clk_i,
  input  logic fb_i,
  input  logic rst_ni,
  output logic lost_o,
  output logic seen_o
);

  localparam int IDLE_WIDTH = $clog2(EDGES + 1);

  // reference domain
  logic [3:0]            count_q;
  logic [3:0]            gray_q;
  logic [2:0]            lost_sync_q;
  logic                  ack_q;

  // fb domain
  logic [2:0][3:0]       gray_sync_q;
  logic [1:0]            ack_sync_q;
  logic [IDLE_WIDTH-1:0] idle_q;
  logic                  lost_q;
  logic                  moved;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      count_q     <= '0;
      gray_q      <= '0;
      lost_sync_q <= '0;
      ack_q       <= 1'b0;
    end else begin
      count_q     <= count_q + 1'b1;
      gray_q      <= (count_q + 1'b1) ^ ((count_q + 1'b1) >> 1);
      lost_sync_q <= {lost_sync_q[1:0], lost_q};
      ack_q       <= lost_sync_q[2];
    end
  end

  // We send a count rather than a toggle because fb runs below ref in the slow search trials,
  // and an even number of ref rises to an fb period would leave a toggle looking still. The Gray
  // count looks still only with a multiple of 16 ref rises to an fb period (fb below 3.1 MHz).
  assign moved = gray_sync_q[2] != gray_sync_q[1];

  always_ff @(posedge fb_i or negedge rst_ni) begin
    if (!rst_ni) begin
      gray_sync_q   <= '0;
      ack_sync_q    <= '0;
      idle_q        <= '0;
      lost_q        <= 1'b0;
    end else begin
      gray_sync_q   <= {gray_sync_q[1:0], gray_q};
      ack_sync_q    <= {ack_sync_q[0], ack_q};

      if (moved)                             idle_q <= '0;
      else if (idle_q != IDLE_WIDTH'(EDGES)) idle_q <= idle_q + 1'b1;

      if (ack_sync_q[1])                     lost_q <= 1'b0;
      else if (idle_q == IDLE_WIDTH'(EDGES)) lost_q <= 1'b1;
    end
  end

  // The ref domain sets lol and clears lock on the edge it sees the flag, one edge before its
  // acknowledge masks the flag here, so lock and lol do not glitch at the hand-over.
  assign seen_o = lost_sync_q[1] && !lost_sync_q[2];
  assign lost_o = lost_q && !ack_q;

endmodule
