`timescale 1ns / 1ps

// Binary search for the highest band whose ring, at the precharge voltage, runs no faster than
// the target. Each bit from the MSB down is tried for WAIT cycles of settling and one fb count,
// and kept when the count is at most TARGET. A result of 31 still counting below TARGET, or of 0
// whose own trial counts above it, fails.
module band_search #(
  parameter int WAIT   = 10,
  parameter int TARGET = 32
) (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       start_i,
  input  logic       abort_i,
  input  logic       count_done_i,
  input  logic [7:0] count_i,
  output logic       measure_o,
  output logic       trial_load_o,
  output logic [4:0] trial_o,
  output logic       done_o,
  output logic       fail_o,
  output logic [4:0] code_o
);

  localparam int TIMER_WIDTH = $clog2(WAIT + 1);

  typedef enum logic [1:0] {IDLE, SETTLE, MEASURE} state_t;

  state_t                 state_q, state_d;
  logic [TIMER_WIDTH-1:0] timer_q, timer_d;
  logic [4:0]             trial_q, trial_d;
  logic [4:0]             bit_q, bit_d;
  logic                   check_q, check_d;

  logic       slow;
  logic [4:0] kept;
  logic       last;
  logic       lsb;

  // trial verdict
  assign slow = count_i <= 8'(TARGET);
  assign kept = slow ? trial_q : trial_q & ~bit_q;
  assign lsb  = bit_q[0];
  assign last = check_q || (lsb && kept != '0);

  assign measure_o = state_q == SETTLE && timer_q == TIMER_WIDTH'(WAIT);
  assign done_o    = state_q == MEASURE && count_done_i && last;
  assign code_o    = kept;

  // a top band still too slow, or a bottom band still too fast
  assign fail_o = check_q ? !slow : kept == '1 && count_i < 8'(TARGET);

  always_comb begin
    state_d      = state_q;
    timer_d      = timer_q;
    trial_d      = trial_q;
    bit_d        = bit_q;
    check_d      = check_q;
    trial_load_o = 1'b0;

    if (start_i) begin
      state_d      = SETTLE;
      timer_d      = TIMER_WIDTH'(1);
      trial_d      = 5'b10000;
      bit_d        = 5'b10000;
      check_d      = 1'b0;
      trial_load_o = 1'b1;
    end else if (abort_i) begin
      state_d = IDLE;
    end else begin
      case (state_q)
        IDLE: ;

        SETTLE: begin
          timer_d = timer_q + 1'b1;
          if (measure_o) state_d = MEASURE;
        end

        MEASURE: begin
          if (count_done_i) begin
            trial_load_o = !last;
            if (last) begin
              state_d = IDLE;
            end else if (!lsb) begin
              state_d = SETTLE;
              timer_d = TIMER_WIDTH'(1);
              trial_d = kept | (bit_q >> 1);
              bit_d   = bit_q >> 1;
            end else begin
              // band 1 too fast: try band 0 before taking it
              state_d = SETTLE;
              timer_d = TIMER_WIDTH'(1);
              trial_d = '0;
              check_d = 1'b1;
            end
          end
        end

        default: state_d = IDLE;
      endcase
    end
  end

  assign trial_o = trial_d;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= IDLE;
      timer_q <= '0;
      trial_q <= '0;
      bit_q   <= '0;
      check_q <= 1'b0;
    end else begin
      state_q <= state_d;
      timer_q <= timer_d;
      trial_q <= trial_d;
      bit_q   <= bit_d;
      check_q <= check_d;
    end
  end

endmodule
