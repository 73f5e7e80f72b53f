// Register block

module lanectl_regs (
    input  logic        clk_ref,
    input  logic        rst_ref_n,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata,
    output logic        hold_on_lol,
    output logic        band_override,
    output logic        trim_override,
    output logic        divbias_override,
    output logic        swap_override,
    output logic        swap_value,
    output logic [4:0]  ratio,
    output logic [2:0]  band_set,
    output logic [2:0]  trim_set,
    output logic [2:0]  divbias_set,
    output logic [11:0] gain_aim,
    output logic        restart_request,
    output logic        ratio_change,
    output logic        monitor_start,
    input  logic        lock,
    input  logic        lol,
    input  logic        cal_fail,
    input  logic        qswap,
    input  logic        qorder_latched,
    input  logic        preset,
    input  logic        searching,
    input  logic [2:0]  band,
    input  logic [2:0]  trim,
    input  logic [11:0] gain_diff,
    input  logic        gain_fail,
    input  logic [5:0]  monitor_result,
    input  logic        monitor_done
);

  localparam logic [3:0] ADDR_CTRL = 4'd0;
  localparam logic [3:0] ADDR_RATIO = 4'd1;
  localparam logic [3:0] ADDR_BAND_SET = 4'd2;
  localparam logic [3:0] ADDR_TRIM_SET = 4'd3;
  localparam logic [3:0] ADDR_DIVBIAS_SET = 4'd4;
  localparam logic [3:0] ADDR_MONITOR = 4'd5;
  localparam logic [3:0] ADDR_STATUS = 4'd6;
  localparam logic [3:0] ADDR_STATE = 4'd7;
  localparam logic [3:0] ADDR_GAIN_AIM_LOW = 4'd8;
  localparam logic [3:0] ADDR_GAIN_AIM_HIGH = 4'd9;
  localparam logic [3:0] ADDR_GAIN_DIFF_LOW = 4'd10;
  localparam logic [3:0] ADDR_GAIN_DIFF_HIGH = 4'd11;

  localparam logic [4:0] RATIO_RESET = 5'd14;
  localparam logic [2:0] TRIM_RESET = 3'd4;

  // Aim of L(trim) * d for 1.41 MHz, with the tap current equal to the pump's unit and eight times R as tap resistor
  localparam logic [11:0] GAIN_AIM_RESET = 12'd726;
  localparam logic [2:0] DIVBIAS_RESET = 3'd4;

  logic       ratio_valid;
  logic [5:0] control;
  logic [7:0] aim_low;
  logic [7:0] aim_high;
  logic [7:0] diff_low;
  logic [7:0] diff_high;

  assign {aim_high, aim_low} = {4'h0, gain_aim};
  assign {diff_high, diff_low} = {4'h0, gain_diff};
  assign ratio_valid = reg_wdata[4:0] >= 5'd12 && reg_wdata[4:0] <= 5'd16;
  assign {swap_value, swap_override, divbias_override, trim_override, band_override, hold_on_lol} = control;

  // Write registers
  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      control         <= '0;
      ratio           <= RATIO_RESET;
      band_set        <= '0;
      trim_set        <= TRIM_RESET;
      divbias_set     <= DIVBIAS_RESET;
      gain_aim        <= GAIN_AIM_RESET;
      restart_request <= 1'b0;
      ratio_change    <= 1'b0;
      monitor_start   <= 1'b0;
    end else begin
      restart_request <= 1'b0;
      ratio_change    <= 1'b0;
      monitor_start   <= 1'b0;

      if (reg_we) begin
        case (reg_addr)
          ADDR_CTRL: begin
            control         <= reg_wdata[6:1];
            restart_request <= reg_wdata[0];
          end
          ADDR_RATIO: begin
            // Ignore an invalid N and a rewrite of the same N
            if (ratio_valid && reg_wdata[4:0] != ratio) begin
              ratio        <= reg_wdata[4:0];
              ratio_change <= 1'b1;
            end
          end
          ADDR_BAND_SET: band_set <= reg_wdata[2:0];
          ADDR_TRIM_SET: trim_set <= reg_wdata[2:0];
          ADDR_DIVBIAS_SET: divbias_set <= reg_wdata[2:0];
          ADDR_MONITOR: monitor_start <= reg_wdata[0];
          ADDR_GAIN_AIM_LOW: gain_aim[7:0] <= reg_wdata;
          ADDR_GAIN_AIM_HIGH: gain_aim[11:8] <= reg_wdata[3:0];
          default: ;
        endcase
      end
    end
  end

  // Read registers
  always_comb begin
    case (reg_addr)
      ADDR_CTRL: reg_rdata = {1'b0, control, 1'b0};
      ADDR_RATIO: reg_rdata = {3'b000, ratio};
      ADDR_BAND_SET: reg_rdata = {5'b00000, band_set};
      ADDR_TRIM_SET: reg_rdata = {5'b00000, trim_set};
      ADDR_DIVBIAS_SET: reg_rdata = {5'b00000, divbias_set};
      ADDR_MONITOR: reg_rdata = {monitor_done, 1'b0, monitor_result};
      ADDR_STATUS: reg_rdata = {gain_fail, searching, preset, qorder_latched, qswap, cal_fail, lol, lock};
      ADDR_STATE: reg_rdata = {1'b0, trim, 1'b0, band};
      ADDR_GAIN_AIM_LOW: reg_rdata = aim_low;
      ADDR_GAIN_AIM_HIGH: reg_rdata = aim_high;
      ADDR_GAIN_DIFF_LOW: reg_rdata = diff_low;
      ADDR_GAIN_DIFF_HIGH: reg_rdata = diff_high;
      default: reg_rdata = 8'h00;
    endcase
  end

endmodule
