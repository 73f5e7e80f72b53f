// Controller reset test

`timescale 1ns / 1ps

module reset_test;

  localparam real REF_HALF = 20.0;
  localparam real FB_HALF = 19.9;

  logic       clk_ref = 1'b0;
  logic       clk_fb = 1'b0;
  logic       rst_n;
  logic       clocks_running = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;
  logic       qorder;
  logic       cmp_out = 1'b0;

  logic [7:0] reg_rdata;
  logic       ring_en, div_en, cp_en, fb_rstn;
  logic [2:0] band, trim, divbias;
  logic       preset, tap_low, tap_high, qswap, m4;
  logic [1:0] a;
  logic [4:0] ladder_code;
  logic       cmp_clk, chop, lock, lol, cal_fail;

  logic [39:0] outputs;

  int passed = 0;
  int failed = 0;
  int unknown_samples = 0;
  bit watch = 1'b0;
  realtime last_ref_edge = 0;
  bit counter_off_edge = 1'b0;

  lanectl dut (.*);

  // Read the order on the spine, after the swap, of a divider whose order is reversed
  assign qorder = !qswap;

  assign outputs = {reg_rdata, ring_en, div_en, cp_en, fb_rstn, band, trim, preset, tap_low, tap_high, qswap,
                    divbias, m4, a, ladder_code, cmp_clk, chop, lock, lol, cal_fail};

  // Run both clocks while enabled
  always begin
    #(REF_HALF);
    if (clocks_running) clk_ref = ~clk_ref;
  end

  always begin
    #(FB_HALF);
    if (clocks_running) clk_fb = ~clk_fb;
  end

  always @(posedge clk_ref) last_ref_edge = $realtime;

  // Flag fb_rstn rising away from a clk_ref edge
  always @(posedge fb_rstn) if ($realtime != last_ref_edge) counter_off_edge = 1'b1;

  // Sample every output each nanosecond while watched
  always begin
    #1;
    if (watch && $isunknown(outputs)) begin
      if (unknown_samples == 0) $display("  unknown output at %t: %b", $realtime, outputs);
      unknown_samples++;
    end
  end

  task automatic check(input bit condition, input string name);
    if (condition) begin
      passed++;
      $display("  pass  %s", name);
    end else begin
      failed++;
      $display("  FAIL  %s (at %t)", name, $realtime);
    end
  endtask

  // Check every output against its reset value
  task automatic check_reset_values(input string label);
    bit unknown_read;
    bit status_right;
    bit aim_right;
    check(!$isunknown(outputs), {label, ": no X or Z on any output"});
    check({ring_en, div_en, cp_en} == 3'b000, {label, ": ring_en, div_en, cp_en low"});
    check(fb_rstn == 1'b0, {label, ": fb_rstn low"});
    check(preset == 1'b1, {label, ": preset high"});
    check({tap_low, tap_high} == 2'b00, {label, ": tap_low and tap_high low"});
    check({lock, lol, cal_fail} == 3'b000, {label, ": lock, lol, cal_fail low"});
    check(divbias == 3'd4, {label, ": divbias 4"});
    check(m4 == 1'b0 && a == 2'd2, {label, ": ratio 14 as m4 0, a 2"});
    check(cmp_clk == 1'b0 && chop == 1'b0 && qswap == 1'b0, {label, ": cmp_clk, chop and qswap low"});

    // Read every address
    unknown_read = 1'b0;
    for (int address = 0; address < 16; address++) begin
      reg_addr = address[3:0];
      #0.1;
      if ($isunknown(reg_rdata)) unknown_read = 1'b1;
      if (address == 1) check(reg_rdata == 8'd14, {label, ": RATIO reads 14"});
      if (address == 6) status_right = reg_rdata == 8'h20;
      if (address == 8) aim_right = reg_rdata == 8'hd6;
      if (address == 9) aim_right = aim_right && reg_rdata == 8'h02;
    end
    reg_addr = 4'd0;
    check(!unknown_read, {label, ": no X or Z on reg_rdata at any address"});
    check(status_right, {label, ": STATUS reads preset alone"});
    check(aim_right, {label, ": GAIN_AIM reads 726"});
  endtask

  // Check that start-up raises the enables in order
  task automatic check_startup(input string label);
    int ring_cycle, divider_cycle, counter_cycle;
    bit pump_held;
    bit taps_low;
    ring_cycle = -1;
    divider_cycle = -1;
    counter_cycle = -1;
    pump_held = 1'b1;
    taps_low = 1'b1;
    counter_off_edge = 1'b0;
    for (int cycle = 0; cycle < 120; cycle++) begin
      @(posedge clk_ref);
      #1;
      if (ring_en && ring_cycle < 0) ring_cycle = cycle;
      if (div_en && divider_cycle < 0) divider_cycle = cycle;
      if (fb_rstn && counter_cycle < 0) counter_cycle = cycle;
      if (cp_en || !preset) pump_held = 1'b0;
      if (tap_low || tap_high) taps_low = 1'b0;
    end
    $display("  %s: ring_en at clk_ref edge %0d, div_en at %0d, fb_rstn at %0d", label,
             ring_cycle, divider_cycle, counter_cycle);
    check(ring_cycle * 2 * REF_HALF >= 2000.0, {label, ": ring_en waits 2 us for the buffers' supply"});
    check(ring_cycle >= 0 && divider_cycle >= ring_cycle + 8, {label, ": div_en rises 8 cycles or more after ring_en"});
    check(counter_cycle > divider_cycle, {label, ": fb_rstn rises after div_en"});
    check(!counter_off_edge, {label, ": fb_rstn rises on a clk_ref edge"});
    check(pump_held, {label, ": cp_en low and preset high while the search starts"});
    check(taps_low, {label, ": tap_low and tap_high low while the search starts"});
    check(qswap == 1'b1, {label, ": qswap follows the order detector"});
  endtask

  // Check that a restart write stops the divider and restarts it
  task automatic check_restart();
    int fall_cycle, rise_cycle, counter_cycle;
    fall_cycle = -1;
    rise_cycle = -1;
    counter_cycle = -1;
    @(negedge clk_ref);
    reg_addr = 4'd0;
    reg_wdata = 8'h01;
    reg_we = 1'b1;
    @(negedge clk_ref);
    reg_we = 1'b0;
    reg_wdata = 8'h00;
    for (int cycle = 0; cycle < 40; cycle++) begin
      @(posedge clk_ref);
      #1;
      if (!div_en && fall_cycle < 0) fall_cycle = cycle;
      if (div_en && fall_cycle >= 0 && rise_cycle < 0) rise_cycle = cycle;
      if (!fb_rstn && counter_cycle < 0 && fall_cycle >= 0) counter_cycle = -2;
      if (fb_rstn && counter_cycle == -2) counter_cycle = cycle;
    end
    $display("  restart: div_en falls at clk_ref edge %0d, rises at %0d, fb_rstn rises at %0d", fall_cycle,
             rise_cycle, counter_cycle);
    check(fall_cycle >= 0 && fall_cycle <= 3, "restart: div_en falls within three cycles of the write");
    check(rise_cycle >= fall_cycle + 8, "restart: div_en stays low for 8 cycles or more");
    check(counter_cycle > rise_cycle, "restart: fb_rstn falls with div_en and rises after it");
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    $display("reset test of lanectl");

    // Reset with the clocks stopped
    $display("reset with clocks stopped");
    rst_n = 1'b0;
    #5;
    watch = 1'b1;
    check_reset_values("clocks stopped");
    #200;
    check_reset_values("clocks stopped 200 ns on");

    // Release with the clocks still stopped
    $display("release with clocks stopped");
    rst_n = 1'b1;
    #200;
    check_reset_values("released, clocks stopped");

    // Start the clocks and check start-up
    $display("start-up after the clocks start");
    clocks_running = 1'b1;
    check_startup("first start-up");
    repeat (600) @(posedge clk_ref);

    // Restart the search with the clocks running
    $display("restart write");
    check_restart();
    repeat (100) @(posedge clk_ref);

    // Reset with the clocks running
    $display("reset with clocks running");
    @(negedge clk_ref);
    #3 rst_n = 1'b0;
    #1;
    check_reset_values("clocks running, 1 ns into reset");
    repeat (20) @(negedge clk_ref);
    check_reset_values("clocks running, 20 cycles into reset");

    // Release with the clocks running
    $display("release with clocks running");
    #7 rst_n = 1'b1;
    check_startup("second start-up");

    // Reset while the slow gain tap is held
    $display("reset with tap_high high");
    fork
      @(posedge tap_high);
      repeat (2000) @(posedge clk_ref);
    join_any
    disable fork;
    check(tap_high, "tap_high rises after the band search");
    #3 rst_n = 1'b0;
    #1;
    check_reset_values("tap_high high, 1 ns into reset");
    repeat (4) @(negedge clk_ref);
    #7 rst_n = 1'b1;
    check_startup("start-up after reset in the gain count");
    repeat (300) @(posedge clk_ref);

    // Reset after the clocks stop mid-run
    $display("reset after the clocks stop");
    clocks_running = 1'b0;
    #300;
    rst_n = 1'b0;
    #1;
    check_reset_values("clocks stopped mid-run");
    #300;
    rst_n = 1'b1;
    #100;
    check_reset_values("released before the clocks restart");
    clocks_running = 1'b1;
    check_startup("third start-up");
    repeat (100) @(posedge clk_ref);

    watch = 1'b0;
    check(unknown_samples == 0, "no X or Z on any output throughout");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(0);
    $finish(0);
  end

endmodule
