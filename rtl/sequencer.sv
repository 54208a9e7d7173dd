`timescale 1ns / 1ps

// Runs every change of DVFS point. A preset precharges the filter, loads band and ratio partway
// through, closes the loop on one reference edge with the gear on, and opens the output at lock.
// Without a valid code, or when a preset from a stored code does not lock in time, it runs the
// band search and presets the code found. A search that fails, or a preset after a search that
// does not lock, leaves everything open with lol set until the next point write or reset. Lock is
// counted only in a preset's closed loop, from the release through the gear.
module sequencer #(
  parameter int GEAR_CYCLES   = 48,
  parameter int LOCK_GRACE    = 4,
  parameter int PRE_LOAD      = 5,
  parameter int PRE_END       = 10,
  parameter int LOCK_TIMEOUT  = 150,
  parameter int POWER_UP_WAIT = 64
) (
  input  logic       clk_i,
  input  logic       rst_ni,

  input  logic       point_write_i,
  input  logic [2:0] point_i,
  input  logic       search_on_loss_i,
  input  logic       code_write_i,
  input  logic [2:0] code_index_i,

  output logic [2:0] read_index_o,
  input  logic [4:0] table_code_i,
  input  logic       table_valid_i,
  output logic       store_o,
  output logic [2:0] store_index_o,
  output logic [4:0] store_code_o,
  output logic       store_valid_o,

  output logic       search_start_o,
  output logic       search_abort_o,
  input  logic       trial_load_i,
  input  logic [4:0] trial_i,
  input  logic       search_done_i,
  input  logic       search_fail_i,
  input  logic [4:0] search_code_i,

  input  logic       lock_rise_i,
  input  logic       loss_i,
  input  logic       ref_lost_i,
  output logic       lock_clear_o,
  output logic       closed_o,
  output logic       settled_o,

  output logic [4:0] band_o,
  output logic [6:0] seg_o,
  output logic [3:0] m_o,
  output logic       pre_o,
  output logic       gear_o,
  output logic       cp_en_o,
  output logic       pfd_rst_o,
  output logic       div_rst_o,
  output logic       out_en_o,
  output logic       lol_o
);

  localparam int TIMER_MAX   = LOCK_TIMEOUT > POWER_UP_WAIT ? LOCK_TIMEOUT : POWER_UP_WAIT;
  localparam int TIMER_WIDTH = $clog2(TIMER_MAX + 1);
  localparam int RELEASE     = PRE_END + 1;
  localparam int GEAR_END    = RELEASE + GEAR_CYCLES;
  localparam int SETTLED     = GEAR_END + LOCK_GRACE;

  typedef enum logic [2:0] {POWER_UP, PRESET, SEARCH, RUN, FAILED} state_t;

  state_t                 state_q, state_d;
  logic [TIMER_WIDTH-1:0] timer_q, timer_d;
  logic [2:0]             point_q, point_d;
  logic [4:0]             code_q, code_d;
  logic                   after_search_q, after_search_d;
  logic                   written_q, written_d;
  logic [4:0]             band_q, band_d;
  logic [6:0]             seg_q, seg_d;
  logic [3:0]             m_q, m_d;
  logic                   pre_q, pre_d;
  logic                   gear_q, gear_d;
  logic                   cp_en_q, cp_en_d;
  logic                   pfd_rst_q, pfd_rst_d;
  logic                   div_rst_q, div_rst_d;
  logic                   out_en_q, out_en_d;
  logic                   lol_q, lol_d;
  logic                   settled_q, settled_d;

  logic                   begin_change;
  logic                   go_preset;
  logic                   go_search;
  logic                   go_fail;
  logic                   lost;
  logic [4:0]             preset_code;
  logic                   load_code;
  logic [2:0]             segment;

  assign read_index_o = point_write_i ? point_i : point_q;
  assign store_index_o = point_q;
  assign store_code_o  = search_code_i;

  // a loss of lock, or a reference that stopped and came back
  assign lost = loss_i || ref_lost_i;

  // The power-up wait ends like a point write. A write during the wait only picks the point.
  assign begin_change = state_q == POWER_UP ? timer_q == TIMER_WIDTH'(POWER_UP_WAIT)
                                            : point_write_i;

  // state
  always_comb begin
    state_d        = state_q;
    timer_d        = timer_q;
    point_d        = point_q;
    code_d         = code_q;
    after_search_d = after_search_q;
    written_d      = written_q || (code_write_i && code_index_i == point_q);
    m_d            = m_q;
    pre_d          = pre_q;
    gear_d         = gear_q;
    cp_en_d        = cp_en_q;
    pfd_rst_d      = pfd_rst_q;
    div_rst_d      = div_rst_q;
    out_en_d       = out_en_q;
    lol_d          = lol_q;
    settled_d      = settled_q;
    go_preset      = 1'b0;
    go_search      = 1'b0;
    go_fail        = 1'b0;
    preset_code    = table_code_i;
    load_code      = 1'b0;
    store_o        = 1'b0;
    store_valid_o  = 1'b0;
    search_abort_o = 1'b0;

    if (begin_change) begin
      point_d        = read_index_o;
      lol_d          = 1'b0;
      after_search_d = 1'b0;
      written_d      = 1'b0;
      go_preset      = table_valid_i;
      go_search      = !table_valid_i;
      search_abort_o = table_valid_i && state_q == SEARCH;
    end else begin
      if (ref_lost_i) lol_d = 1'b1;

      case (state_q)
        POWER_UP: begin
          timer_d = timer_q + 1'b1;
          if (point_write_i) point_d = point_i;
        end

        PRESET: begin
          timer_d = timer_q + 1'b1;

          // band and ratio, then the end of the precharge
          if (timer_q == TIMER_WIDTH'(PRE_LOAD)) begin
            load_code = 1'b1;
            m_d       = 4'(point_q) + 4'd4;
          end
          if (timer_q == TIMER_WIDTH'(PRE_END)) pre_d = 1'b0;

          // loop closed with the gear on
          if (timer_q == TIMER_WIDTH'(RELEASE)) begin
            pfd_rst_d = 1'b0;
            div_rst_d = 1'b0;
            cp_en_d   = 1'b1;
            gear_d    = 1'b1;
          end
          if (timer_q == TIMER_WIDTH'(GEAR_END)) gear_d = 1'b0;
          if (timer_q == TIMER_WIDTH'(SETTLED))  settled_d = 1'b1;

          // the lost reference clears the detector on this edge, so its rise is void
          if (lock_rise_i && !ref_lost_i) begin
            state_d  = RUN;
            out_en_d = 1'b1;
          end else if (timer_q == TIMER_WIDTH'(LOCK_TIMEOUT)) begin
            go_fail   = after_search_q;
            go_search = !after_search_q;
            store_o   = after_search_q && !written_q;
          end
        end

        // A code the writer put in for this point since the change began is kept, so neither
        // the search's result nor a failed calibration replaces it in the table.
        SEARCH: begin
          if (search_done_i) begin
            go_fail        = search_fail_i;
            go_preset      = !search_fail_i;
            preset_code    = search_code_i;
            after_search_d = 1'b1;
            store_o        = !written_q;
            store_valid_o  = !search_fail_i;
          end
        end

        RUN: begin
          if (lost) begin
            lol_d     = 1'b1;
            go_search = search_on_loss_i;
            written_d = 1'b0;
          end
        end

        FAILED: ;

        default: go_fail = 1'b1;
      endcase
    end

    // every change starts with the loop open and the output gated
    if (go_preset || go_search || go_fail) begin
      pre_d     = 1'b1;
      gear_d    = 1'b0;
      cp_en_d   = 1'b0;
      pfd_rst_d = 1'b1;
      div_rst_d = 1'b1;
      out_en_d  = 1'b0;
      settled_d = 1'b0;
    end

    if (go_preset) begin
      state_d = PRESET;
      timer_d = TIMER_WIDTH'(1);
      code_d  = preset_code;
    end

    // the search runs the divider with the point's ratio
    if (go_search) begin
      state_d   = SEARCH;
      m_d       = 4'(point_d) + 4'd4;
      div_rst_d = 1'b0;
    end

    if (go_fail) begin
      state_d = FAILED;
      lol_d   = 1'b1;
    end
  end

  assign search_start_o = go_search;
  assign lock_clear_o   = go_preset | go_search | go_fail | ref_lost_i;

  // lock counts only in a preset's closed loop
  assign closed_o = state_q == PRESET && cp_en_q && !pfd_rst_q && !div_rst_q;

  // band in use, or the trial band during a search
  always_comb begin
    band_d = band_q;
    if (trial_load_i)   band_d = trial_i;
    else if (load_code) band_d = code_q;
  end

  assign segment = band_d[4:2];

  always_comb begin
    for (int i = 0; i < 7; i++) seg_d[i] = segment > 3'(i);
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q        <= POWER_UP;
      timer_q        <= TIMER_WIDTH'(1);
      point_q        <= '0;
      code_q         <= '0;
      after_search_q <= 1'b0;
      written_q      <= 1'b0;
      band_q         <= '0;
      seg_q          <= '0;
      m_q            <= 4'd4;
      pre_q          <= 1'b1;
      gear_q         <= 1'b0;
      cp_en_q        <= 1'b0;
      pfd_rst_q      <= 1'b1;
      div_rst_q      <= 1'b1;
      out_en_q       <= 1'b0;
      lol_q          <= 1'b0;
      settled_q      <= 1'b0;
    end else begin
      state_q        <= state_d;
      timer_q        <= timer_d;
      point_q        <= point_d;
      code_q         <= code_d;
      after_search_q <= after_search_d;
      written_q      <= written_d;
      band_q         <= band_d;
      seg_q          <= seg_d;
      m_q            <= m_d;
      pre_q          <= pre_d;
      gear_q         <= gear_d;
      cp_en_q        <= cp_en_d;
      pfd_rst_q      <= pfd_rst_d;
      div_rst_q      <= div_rst_d;
      out_en_q       <= out_en_d;
      lol_q          <= lol_d;
      settled_q      <= settled_d;
    end
  end

  assign band_o    = band_q;
  assign seg_o     = seg_q;
  assign m_o       = m_q;
  assign pre_o     = pre_q;
  assign gear_o    = gear_q;
  assign cp_en_o   = cp_en_q;
  assign pfd_rst_o = pfd_rst_q;
  assign div_rst_o = div_rst_q;
  assign out_en_o  = out_en_q;
  assign lol_o     = lol_q;
  assign settled_o = settled_q;

endmodule
