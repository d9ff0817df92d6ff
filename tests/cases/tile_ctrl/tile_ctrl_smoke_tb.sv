// ----------------------------------------------------------------------------
// tile_ctrl_smoke_tb: a quick Icarus check of rtl/tile_ctrl.sv, run by hand
// ----------------------------------------------------------------------------
// make logic_smoke (iverilog -g2012, then vvp). Not the locked logic bench:
// it checks the reset values, the post-reset rst hold, serial writes and
// reads at sclk = clk/4 (the fastest allowed), the scan's order, slot and
// break-before-make, and the stimulation sequence's times. Prints
// "smoke.failures = N" and one line a figure.

`timescale 1ns / 1ps

module tile_ctrl_smoke_tb;

  localparam real TClk  = 156.25;    // 6.4 MHz
  localparam real TSclk = 4 * TClk;  // sclk at clk/4

  logic        clk = 1'b0, rst_n = 1'b0, sclk = 1'b0, sdi = 1'b0, cs_n = 1'b1;
  logic        stim_go = 1'b0;
  logic        sdo, sample, col_rst;
  logic [1:0]  row;
  logic [3:0]  rx;
  logic [15:0] rst, en, tx;
  logic [79:0] trim;
  int          failures = 0;

  tile_ctrl dut (.*);

  always #(TClk / 2) clk = ~clk;

  task automatic check(input string what, input logic ok);
    if (!ok) begin
      failures++;
      $display("FAIL %s at %0t ns", what, $time);
    end
  endtask

  // One 16-bit frame, MSB first; sdi changes on sclk's falling edge and sdo
  // is sampled on the rising edges of the data phase.
  task automatic frame(input logic write, input logic [6:0] addr, input logic [7:0] wdata,
                       output logic [7:0] rdata);
    logic [15:0] word;
    word = {write, addr, wdata};
    cs_n = 1'b0;
    #(TSclk);
    for (int k = 15; k >= 0; k--) begin
      sdi = word[k];
      #(TSclk / 2) sclk = 1'b1;
      if (k < 8) rdata[k] = sdo;
      #(TSclk / 2) sclk = 1'b0;
    end
    #(TSclk) cs_n = 1'b1;
    #(TSclk);
  endtask

  // Watchers: rx at most one-hot at every change, slot period and row order.
  real  last_sample = 0, slot_ns = 0;
  int   samples = 0, order_errors = 0;
  logic [1:0] next_row = 0;
  always @(rx) check("rx at most one row", $onehot0(rx));
  always @(posedge sample) begin
    if (samples > 0) slot_ns = $realtime - last_sample;
    if (samples > 0 && row != next_row) order_errors++;
    next_row    = row + 2'd1;
    last_sample = $realtime;
    samples++;
  end

  // rx[0] closed 7 periods, column reset 1 period, while scanning.
  real  rx_rise = 0, rx_ns = 0, cr_rise = 0, cr_ns = 0;
  always @(posedge rx[0]) rx_rise = $realtime;
  always @(negedge rx[0]) rx_ns = $realtime - rx_rise;
  always @(posedge col_rst) cr_rise = $realtime;
  always @(negedge col_rst) cr_ns = $realtime - cr_rise;

  real  t_release, t_rst_low, t_go, t_go_low, t_en, t_tx, t_off, t_rst_back;
  logic [7:0] r;

  initial begin
    // Reset values while rst_n is low, and right after its release.
    #(10 * TClk);
    // (^ of a vector is x if any bit is; Icarus 13's $isunknown is wrong on
    // some concatenations wider than 64 bits)
    check("no unknown output in reset", (^{sdo, sample, row, rx, col_rst, rst, en, tx, trim}) !== 1'bx);
    check("safe states in reset", rst == '1 && en == '0 && tx == '0 && rx == '0 && col_rst);
    check("trim 11 in reset", trim == {16{5'd11}});
    #(0.3 * TClk) rst_n = 1'b1;
    t_release = $realtime;
    @(negedge rst[0]) t_rst_low = $realtime;
    $display("smoke.rst_hold_us = %.3f", (t_rst_low - t_release) / 1000.0);
    check("rst held 100 us after reset", t_rst_low - t_release >= 100_000.0);

    // Registers: reset values, a trim word, the mask, blank_len, ctrl.
    frame(1'b0, 7'h12, 8'h00, r); check("blank_len reads 80", r == 8'd80);
    frame(1'b0, 7'h03, 8'h00, r); check("trim[3] reads 11", r == 8'd11);
    frame(1'b1, 7'h05, 8'h1d, r);
    frame(1'b0, 7'h05, 8'h00, r); check("trim[5] reads 29", r == 8'h1d);
    $display("smoke.trim5_read = %0d", r);
    check("trim[5] on its pins", trim[5*5 +: 5] == 5'd29 && trim[4*5 +: 5] == 5'd11);
    frame(1'b1, 7'h10, 8'h21, r);
    frame(1'b1, 7'h11, 8'h80, r);
    frame(1'b1, 7'h12, 8'd8, r);
    frame(1'b0, 7'h11, 8'h00, r); check("mask_hi reads 0x80", r == 8'h80);
    frame(1'b0, 7'h7f, 8'h00, r); check("unused address reads 0", r == 8'h00);
    check("scan off: rx 0, col_rst 1", rx == '0 && col_rst);
    frame(1'b1, 7'h13, 8'h01, r);
    frame(1'b0, 7'h13, 8'h00, r); check("ctrl reads 1", r == 8'h01);

    // Scan: 12 slots.
    samples = 0;
    #(12 * 8 * TClk);
    $display("smoke.slot_ns = %.2f", slot_ns);
    $display("smoke.row_order_errors = %0d", order_errors);
    $display("smoke.rx_closed_ns = %.2f", rx_ns);
    $display("smoke.col_rst_ns = %.2f", cr_ns);
    check("slot 1.25 us", slot_ns == 8 * TClk);
    check("rx closed 7 periods, column reset 1", rx_ns == 7 * TClk && cr_ns == TClk);
    check("rows 0, 1, 2, 3 in turn", order_errors == 0 && samples >= 10);

    // Stimulation: a 5 us stim_go pulse, mask 0x8021, blank_len 8 slots.
    @(negedge clk) stim_go = 1'b1;
    t_go = $realtime;
    fork
      begin #(5000) stim_go = 1'b0; t_go_low = $realtime; end
      begin @(posedge en[0]) t_en = $realtime; end
      begin @(posedge tx[0]) t_tx = $realtime; end
    join
    check("rst high during stimulation", rst == '1);
    check("en of the masked units only", en == 16'h8021);
    @(negedge rst[0]) t_rst_back = $realtime;
    @(negedge tx[0]) t_off = $realtime;
    check("en falls with tx", en == '0 && tx == '0);
    $display("smoke.go_to_en_ns = %.1f", t_en - t_go);
    $display("smoke.en_to_tx_us = %.4f", (t_tx - t_en) / 1000.0);
    $display("smoke.tx_to_rst_low_us = %.4f", (t_rst_back - t_tx) / 1000.0);
    $display("smoke.tx_to_off_us = %.4f", (t_off - t_tx) / 1000.0);
    check("tx 20 us after en", t_tx - t_en == 128 * TClk);
    check("rst released blank_len after tx", t_rst_back - t_tx == 64 * TClk);
    check("short pulse: tx held 100 us once on", t_off - t_tx == 641 * TClk);

    // A long pulse (40 us): tx held 100 us after stim_go falls.
    #(1000) @(negedge clk) stim_go = 1'b1;
    #(40_000) stim_go = 1'b0;
    t_go_low = $realtime;
    @(negedge tx[0]) t_off = $realtime;
    $display("smoke.go_low_to_off_us = %.4f", (t_off - t_go_low) / 1000.0);
    check("long pulse: tx held 100 us after stim_go falls",
          t_off - t_go_low >= 640 * TClk && t_off - t_go_low <= 644 * TClk);

    // An asynchronous reset brings the safe states back at once.
    #(1000) rst_n = 1'b0;
    #(1);
    check("safe states on reset", rst == '1 && en == '0 && tx == '0 && rx == '0 && col_rst &&
                                  trim == {16{5'd11}});
    $display("smoke.failures = %0d", failures);
    $finish;
  end

endmodule
