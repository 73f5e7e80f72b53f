// Start-up host for the controller

`timescale 1ns / 1ps

module startup_host #(
    parameter real RELEASE = 1910.0,
    parameter real RESTART = 400.0,
    parameter real STOP = 9000.0,
    parameter bit  ORDER = 1'b0
);

  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b0;
  logic       qorder = ORDER;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic       ring_en, div_en, cp_en, fb_rstn, preset, tap_low, tap_high, qswap, m4;
  logic [2:0] band, trim, divbias;
  logic [1:0] a;
  logic [4:0] ladder_code;
  logic       cmp_clk, chop, lock, lol, cal_fail;

  lanectl controller (
      .clk_ref    (clk_ref),
      .rst_n      (rst_n),
      .clk_fb     (1'b0),
      .reg_addr   (reg_addr),
      .reg_wdata  (reg_wdata),
      .reg_we     (reg_we),
      .reg_rdata  (reg_rdata),
      .ring_en    (ring_en),
      .div_en     (div_en),
      .cp_en      (cp_en),
      .fb_rstn    (fb_rstn),
      .band       (band),
      .trim       (trim),
      .preset     (preset),
      .tap_low    (tap_low),
      .tap_high   (tap_high),
      .qorder     (qorder),
      .qswap      (qswap),
      .divbias    (divbias),
      .m4         (m4),
      .a          (a),
      .ladder_code(ladder_code),
      .cmp_clk    (cmp_clk),
      .chop       (chop),
      .cmp_out    (1'b0),
      .lock       (lock),
      .lol        (lol),
      .cal_fail   (cal_fail)
  );

  // Run the reference from the start, rising at 20 ns and every 40 ns after
  always #20 clk_ref = ~clk_ref;

  // Report every change of the enables and the order latch, with the analog controls at each
  always @(ring_en) $display("startup ring_en %0d %.3f", ring_en, $realtime);
  always @(div_en) $display("startup div_en %0d %.3f", div_en, $realtime);
  always @(fb_rstn) $display("startup fb_rstn %0d %.3f", fb_rstn, $realtime);
  always @(posedge controller.order_read) $display("startup order_latched 1 %.3f", $realtime);
  always @(cp_en or preset or tap_low or tap_high)
    $display("startup pump %0d %0d %0d %0d %.3f", cp_en, preset, tap_low, tap_high, $realtime);
  always @(band or trim or divbias or m4 or a or qswap)
    $display("startup controls band %0d trim %0d divbias %0d m4 %0d a %0d qswap %0d %.3f", band, trim, divbias, m4, a,
             qswap, $realtime);

  // Release reset, then write a restart some time after the order is read
  initial begin
    $display("startup release %.3f", RELEASE);
    #(RELEASE) rst_n = 1'b1;
    @(posedge controller.order_read);
    #(RESTART);
    @(negedge clk_ref);
    reg_wdata = 8'h01;
    reg_we = 1'b1;
    $display("startup restart_write 1 %.3f", $realtime);
    @(negedge clk_ref);
    reg_we = 1'b0;
    reg_wdata = 8'h00;
  end

  initial begin
    #(STOP) $finish(0);
  end

endmodule
