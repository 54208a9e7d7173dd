`timescale 1ns / 1ps

// Counts fb rising edges over a window of WINDOW reference cycles. The window is a level handed
// to the fb domain through two flops and acknowledged back through two more, so both ends of the
// window see the same latency. The count is taken only once the acknowledge has fallen, and a
// trial whose handshake has not finished TIMEOUT cycles after the start reads 0 (a dead or very
// slow ring).
module fb_counter #(
  parameter int WINDOW  = 32,
  parameter int TIMEOUT = 40
) (
  input  logic       clk_i,
  input  logic       fb_i,
  input  logic       rst_ni,
  input  logic       start_i,
  input  logic       cancel_i,
  output logic       done_o,
  output logic [7:0] count_o
);

  localparam int TIMER_WIDTH = $clog2(TIMEOUT + 1);

  typedef enum logic [1:0] {IDLE, OPEN, DRAIN} state_t;

  // reference domain
  state_t                   state_q, state_d;
  logic [TIMER_WIDTH-1:0]   timer_q, timer_d;
  logic                     run_q, run_d;
  logic                     armed_q, armed_d;
  logic                     seen_q, seen_d;
  logic [1:0]               ack_sync_q;
  logic                     ack;
  logic                     done_q, done_d;
  logic [7:0]               result_q, result_d;

  // fb domain
  logic [1:0]               run_sync_q;
  logic                     active_q;
  logic [7:0]               fb_count_q;

  // fb domain counter
  always_ff @(posedge fb_i or negedge rst_ni) begin
    if (!rst_ni) begin
      run_sync_q <= '0;
      active_q   <= 1'b0;
      fb_count_q <= '0;
    end else begin
      run_sync_q <= {run_sync_q[0], run_q};
      active_q   <= run_sync_q[1];
      if (run_sync_q[1] && !active_q)             fb_count_q <= 8'd1;
      else if (run_sync_q[1] && fb_count_q != '1) fb_count_q <= fb_count_q + 8'd1;
    end
  end

  // acknowledge
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) ack_sync_q <= '0;
    else         ack_sync_q <= {ack_sync_q[0], active_q};
  end

  assign ack = ack_sync_q[1];

  // window and time-out
  always_comb begin
    state_d  = state_q;
    timer_d  = timer_q;
    run_d    = run_q;
    armed_d  = armed_q;
    seen_d   = seen_q;
    done_d   = 1'b0;
    result_d = result_q;

    if (cancel_i) begin
      state_d = IDLE;
      run_d   = 1'b0;
    end else begin
      case (state_q)
        IDLE: begin
          if (start_i) begin
            state_d = OPEN;
            timer_d = TIMER_WIDTH'(1);
            run_d   = 1'b1;
            armed_d = !ack;
            seen_d  = 1'b0;
          end
        end

        OPEN: begin
          timer_d = timer_q + 1'b1;
          if (armed_q && ack) seen_d = 1'b1;
          if (timer_q == TIMER_WIDTH'(WINDOW)) begin
            state_d = DRAIN;
            run_d   = 1'b0;
          end
        end

        DRAIN: begin
          timer_d = timer_q + 1'b1;
          if (armed_q && ack) seen_d = 1'b1;
          if (seen_q && !ack) begin
            state_d  = IDLE;
            done_d   = 1'b1;
            result_d = fb_count_q;
          end else if (timer_q == TIMER_WIDTH'(TIMEOUT)) begin
            state_d  = IDLE;
            done_d   = 1'b1;
            result_d = '0;
          end
        end

        default: state_d = IDLE;
      endcase
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q  <= IDLE;
      timer_q  <= '0;
      run_q    <= 1'b0;
      armed_q  <= 1'b0;
      seen_q   <= 1'b0;
      done_q   <= 1'b0;
      result_q <= '0;
    end else begin
      state_q  <= state_d;
      timer_q  <= timer_d;
      run_q    <= run_d;
      armed_q  <= armed_d;
      seen_q   <= seen_d;
      done_q   <= done_d;
      result_q <= result_d;
    end
  end

  assign done_o  = done_q;
  assign count_o = result_q;

endmodule
