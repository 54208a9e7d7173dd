`timescale 1ns / 1ps

// Pomrel control logic. Everything runs on the received reference except the fb counter and the
// reference watchdog.
module pomrel_ctrl #(
  parameter int GEAR_CYCLES   = 48,
  parameter int LOCK_GRACE    = 4,
  parameter int PRE_LOAD      = 5,
  parameter int PRE_END       = 10,
  parameter int LOCK_COUNT    = 24,
  parameter int LOCK_TIMEOUT  = 150,
  parameter int SEARCH_WAIT   = 10,
  parameter int SEARCH_WINDOW = 32,
  parameter int FB_TIMEOUT    = SEARCH_WINDOW + 8,
  parameter int POWER_UP_WAIT = 64,
  parameter int REF_LOST      = 8
) (
  input  logic       clk_ref_i,
  input  logic       rst_ni,
  input  logic       fb_i,
  input  logic       late_i,
  input  logic       wr_en_i,
  input  logic [2:0] wr_addr_i,
  input  logic [7:0] wr_data_i,
  output logic [4:0] band_o,
  output logic [6:0] seg_o,
  output logic [1:0] bin_o,
  output logic [3:0] m_o,
  output logic       pre_o,
  output logic       gear_o,
  output logic       cp_en_o,
  output logic       pfd_rst_o,
  output logic       div_rst_o,
  output logic       out_en_o,
  output logic       lock_o,
  output logic       lol_o
);

  logic [1:0] reset_q;
  logic       reset_n;

  // register writes
  logic       point_write;
  logic [2:0] point;
  logic       code_write;
  logic [2:0] code_index;
  logic [4:0] code;
  logic       code_valid;
  logic       forget;
  logic       search_on_loss;

  // code table
  logic [2:0] read_index;
  logic [4:0] table_code;
  logic       table_valid;
  logic       store;
  logic [2:0] store_index;
  logic [4:0] store_code;
  logic       store_valid;

  // search and fb count
  logic       search_start;
  logic       search_abort;
  logic       trial_load;
  logic [4:0] trial;
  logic       search_done;
  logic       search_fail;
  logic [4:0] search_code;
  logic       measure;
  logic       count_done;
  logic [7:0] count;

  // lock
  logic       lock;
  logic       lock_rise;
  logic       loss;
  logic       lock_clear;
  logic       closed;
  logic       settled;
  logic       lol;

  // reference watchdog
  logic       ref_lost;
  logic       ref_lost_seen;

  // Reset is asserted at once and released on a reference edge, so no flop sees the release
  // inside its recovery window. The fb domain needs no release of its own because div_rst holds
  // fb still for the whole power-up wait.
  always_ff @(posedge clk_ref_i or negedge rst_ni) begin
    if (!rst_ni) reset_q <= '0;
    else        reset_q <= {reset_q[0], 1'b1};
  end

  assign reset_n = reset_q[1];

  regs u_regs (
    .clk_i            (clk_ref_i),
    .rst_ni           (reset_n),
    .wr_en_i          (wr_en_i),
    .wr_addr_i        (wr_addr_i),
    .wr_data_i        (wr_data_i),
    .point_write_o    (point_write),
    .point_o          (point),
    .code_write_o     (code_write),
    .code_index_o     (code_index),
    .code_o           (code),
    .code_valid_o     (code_valid),
    .forget_o         (forget),
    .search_on_loss_o (search_on_loss)
  );

  code_table u_code_table (
    .clk_i         (clk_ref_i),
    .rst_ni        (reset_n),
    .forget_i      (forget),
    .write_i       (code_write),
    .write_index_i (code_index),
    .write_code_i  (code),
    .write_valid_i (code_valid),
    .store_i       (store),
    .store_index_i (store_index),
    .store_code_i  (store_code),
    .store_valid_i (store_valid),
    .read_index_i  (read_index),
    .read_code_o   (table_code),
    .read_valid_o  (table_valid)
  );

  sequencer #(
    .GEAR_CYCLES   (GEAR_CYCLES),
    .LOCK_GRACE    (LOCK_GRACE),
    .PRE_LOAD      (PRE_LOAD),
    .PRE_END       (PRE_END),
    .LOCK_TIMEOUT  (LOCK_TIMEOUT),
    .POWER_UP_WAIT (POWER_UP_WAIT)
  ) u_sequencer (
    .clk_i            (clk_ref_i),
    .rst_ni           (reset_n),
    .point_write_i    (point_write),
    .point_i          (point),
    .search_on_loss_i (search_on_loss),
    .code_write_i     (code_write),
    .code_index_i     (code_index),
    .read_index_o     (read_index),
    .table_code_i     (table_code),
    .table_valid_i    (table_valid),
    .store_o          (store),
    .store_index_o    (store_index),
    .store_code_o     (store_code),
    .store_valid_o    (store_valid),
    .search_start_o   (search_start),
    .search_abort_o   (search_abort),
    .trial_load_i     (trial_load),
    .trial_i          (trial),
    .search_done_i    (search_done),
    .search_fail_i    (search_fail),
    .search_code_i    (search_code),
    .lock_rise_i      (lock_rise),
    .loss_i           (loss),
    .ref_lost_i       (ref_lost_seen),
    .lock_clear_o     (lock_clear),
    .closed_o         (closed),
    .settled_o        (settled),
    .band_o           (band_o),
    .seg_o            (seg_o),
    .m_o              (m_o),
    .pre_o            (pre_o),
    .gear_o           (gear_o),
    .cp_en_o          (cp_en_o),
    .pfd_rst_o        (pfd_rst_o),
    .div_rst_o        (div_rst_o),
    .out_en_o         (out_en_o),
    .lol_o            (lol)
  );

  band_search #(
    .WAIT   (SEARCH_WAIT),
    .TARGET (SEARCH_WINDOW)
  ) u_band_search (
    .clk_i        (clk_ref_i),
    .rst_ni       (reset_n),
    .start_i      (search_start),
    .abort_i      (search_abort),
    .count_done_i (count_done),
    .count_i      (count),
    .measure_o    (measure),
    .trial_load_o (trial_load),
    .trial_o      (trial),
    .done_o       (search_done),
    .fail_o       (search_fail),
    .code_o       (search_code)
  );

  // At the target the divided ring runs at the reference, so a window of SEARCH_WINDOW cycles
  // expects SEARCH_WINDOW fb edges.
  fb_counter #(
    .WINDOW  (SEARCH_WINDOW),
    .TIMEOUT (FB_TIMEOUT)
  ) u_fb_counter (
    .clk_i    (clk_ref_i),
    .fb_i     (fb_i),
    .rst_ni   (reset_n),
    .start_i  (measure),
    .cancel_i (search_start | search_abort),
    .done_o   (count_done),
    .count_o  (count)
  );

  lock_detect #(
    .COUNT (LOCK_COUNT)
  ) u_lock_detect (
    .clk_i     (clk_ref_i),
    .rst_ni    (reset_n),
    .late_i    (late_i),
    .enable_i  (closed),
    .settled_i (settled),
    .clear_i   (lock_clear),
    .lock_o    (lock),
    .rise_o    (lock_rise),
    .loss_o    (loss)
  );

  // At lock fb runs at the reference, and during a search at most a few times faster, so
  // REF_LOST fb rises with no ref edge only come with a stopped reference.
  ref_watchdog #(
    .EDGES (REF_LOST)
  ) u_ref_watchdog (
    .clk_i  (clk_ref_i),
    .fb_i   (fb_i),
    .rst_ni (reset_n),
    .lost_o (ref_lost),
    .seen_o (ref_lost_seen)
  );

  // With the reference gone the flags change on fb alone, and the output runs on.
  assign lock_o = lock && !ref_lost;
  assign lol_o  = lol || ref_lost;
  assign bin_o  = band_o[1:0];

endmodule
