`timescale 1ns / 1ps

// Reset test: outputs known after reset at power-up, mid-search, mid-preset and with the
// reference stopped
module reset_tb;

  localparam int OUTPUT_BITS = 26;

  logic       clk_ref;
  logic       rst_n;
  logic       fb;
  logic       late;
  logic       wr_en;
  logic [2:0] wr_addr;
  logic [7:0] wr_data;
  logic [4:0] band;
  logic [6:0] seg;
  logic [1:0] bin;
  logic [3:0] m;
  logic       pre, gear, cp_en, pfd_rst, div_rst, out_en, lock, lol;

  logic [OUTPUT_BITS-1:0] outputs;
  int                     unknown;

  logic                   ref_running;

  pomrel_ctrl dut (
    .clk_ref_i (clk_ref),
    .rst_ni    (rst_n),
    .fb_i      (fb),
    .late_i    (late),
    .wr_en_i   (wr_en),
    .wr_addr_i (wr_addr),
    .wr_data_i (wr_data),
    .band_o    (band),
    .seg_o     (seg),
    .bin_o     (bin),
    .m_o       (m),
    .pre_o     (pre),
    .gear_o    (gear),
    .cp_en_o   (cp_en),
    .pfd_rst_o (pfd_rst),
    .div_rst_o (div_rst),
    .out_en_o  (out_en),
    .lock_o    (lock),
    .lol_o     (lol)
  );

  assign outputs = {band, seg, bin, m, pre, gear, cp_en, pfd_rst, div_rst, out_en, lock, lol};

  // 50 MHz reference that can be stopped low, fb at about 47 MHz on its own phase
  initial begin
    clk_ref = 1'b0;
    forever #10 clk_ref = ref_running ? ~clk_ref : 1'b0;
  end

  initial begin
    fb = 1'b0;
    #3.7;
    forever #10.6 fb = ~fb;
  end

  // a detector in lock
  assign late = 1'b0;

  task automatic count_unknown();
    for (int i = 0; i < OUTPUT_BITS; i++) begin
      if ($isunknown(outputs[i])) unknown++;
    end
  endtask

  task automatic write(input logic [2:0] address, input logic [7:0] data);
    @(posedge clk_ref);
    #3;
    wr_addr = address;
    wr_data = data;
    wr_en   = 1'b1;
    #100;
    wr_en   = 1'b0;
    #60;
  endtask

  // reset asserted off the clock edges, checked while held and a few cycles after release
  task automatic reset_pulse();
    #7.3;
    rst_n = 1'b0;
    #1;
    count_unknown();
    repeat (4) @(posedge clk_ref);
    #2.1;
    rst_n = 1'b1;
    repeat (5) @(posedge clk_ref);
    #1;
    count_unknown();
  endtask

  // a scenario that is never reached stops the run with an error
  string step;

  initial begin
    #40us;
    $fatal(1, "reset_tb: never reached %s", step);
  end

  logic searching;
  assign searching = pre && pfd_rst && !div_rst && band != 5'd16;

  initial begin
    unknown     = 0;
    ref_running = 1'b1;
    wr_en       = 1'b0;
    wr_addr     = '0;
    wr_data     = '0;
    rst_n       = 1'bx;

    // power-up
    #1 rst_n = 1'b0;
    #1 count_unknown();
    repeat (4) @(posedge clk_ref);
    #2.1 rst_n = 1'b1;
    repeat (5) @(posedge clk_ref);
    #1 count_unknown();

    // in the second trial of the power-up search
    step = "the band search";
    wait (searching === 1'b1);
    repeat (20) @(posedge clk_ref);
    reset_pulse();

    // in the gear of a preset from a restored code
    write(3'd3, 8'h8c);
    write(3'd0, 8'd2);
    step = "the preset's gear";
    wait (gear === 1'b1);
    repeat (6) @(posedge clk_ref);
    reset_pulse();

    // the reference stopped while locked, then back
    write(3'd3, 8'h8c);
    write(3'd0, 8'd2);
    step = "lock on the preset";
    wait (lock === 1'b1);
    repeat (4) @(posedge clk_ref);
    #3 ref_running = 1'b0;
    #500 count_unknown();
    if (lock !== 1'b0 || lol !== 1'b1) $fatal(1, "reset_tb: the stopped reference left lock %b, lol %b", lock, lol);
    ref_running = 1'b1;
    repeat (10) @(posedge clk_ref);
    #1 count_unknown();

    // reset asserted with the reference stopped, released once it is back
    #3 ref_running = 1'b0;
    #400 rst_n = 1'b0;
    #1 count_unknown();
    #200 ref_running = 1'b1;
    reset_pulse();

    $display("reset_unknowns = %0d", unknown);
    $finish(0);
  end

endmodule
