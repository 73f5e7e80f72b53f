// Monitor bench host for the controller

`timescale 1ns / 10ps

module monitor_host #(
    parameter int READS = 3,
    parameter int SLOT = 23,
    parameter int RESET = 1,
    parameter int FIRST = 2
) (
    input  wire [1:0] bench_in,
    output wire [6:0] bench_out
);

  // Ports
  // The bench lists each vector most significant bit first:
  // bench_in = {clk_ref, cmp_out}, bench_out = {ladder_code[4:0], cmp_clk, chop}.
  wire        clk_ref = bench_in[1];
  wire        cmp_out = bench_in[0];
  wire [4:0]  ladder_code;
  wire        cmp_clk;
  wire        chop;
  wire [7:0]  reg_rdata;
  logic       rst_n;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;
  logic       reg_we;

  assign bench_out = {ladder_code, cmp_clk, chop};

  lanectl controller (
      .clk_ref    (clk_ref),
      .rst_n      (rst_n),
      .clk_fb     (1'b0),
      .reg_addr   (reg_addr),
      .reg_wdata  (reg_wdata),
      .reg_we     (reg_we),
      .reg_rdata  (reg_rdata),
      .ring_en    (),
      .div_en     (),
      .cp_en      (),
      .fb_rstn    (),
      .band       (),
      .trim       (),
      .preset     (),
      .tap_low    (),
      .tap_high   (),
      .qorder     (1'b0),
      .qswap      (),
      .divbias    (),
      .m4         (),
      .a          (),
      .ladder_code(ladder_code),
      .cmp_clk    (cmp_clk),
      .chop       (chop),
      .cmp_out    (cmp_out),
      .lock       (),
      .lol        (),
      .cal_fail   ()
  );

  // Log the code of the direct pair
  always @(posedge chop) #1 $display("monitor_direct %0d %0.3f", controller.sar.code_a, $realtime);

  // Start each read and read it back
  // Done comes 21 cycles after the write. Each slot writes MONITOR, waits SLOT - 1 cycles and reads the register,
  // so the done bit shows whether the read ended in time.
  initial begin
    rst_n     = 1'b1;
    reg_addr  = 4'd5;
    reg_wdata = 8'd0;
    reg_we    = 1'b0;
    #1 rst_n = 1'b0;
    repeat (RESET) @(posedge clk_ref);
    @(negedge clk_ref) rst_n = 1'b1;
    repeat (FIRST) @(negedge clk_ref);
    for (int read = 0; read < READS; read++) begin
      reg_we    = 1'b1;
      reg_wdata = 8'd1;
      $display("monitor_write %0d %0.3f", read, $realtime);
      @(negedge clk_ref);
      reg_we    = 1'b0;
      reg_wdata = 8'd0;
      repeat (SLOT - 2) @(negedge clk_ref);
      if (reg_rdata[7]) $display("monitor_read %0d %0d %0.3f", read, $signed(reg_rdata[5:0]), $realtime);
      else $display("monitor_read %0d missing %0.3f", read, $realtime);
      @(negedge clk_ref);
    end
    $display("monitor_end %0.3f", $realtime);
  end

endmodule
