// Monitor successive approximation

module lanectl_sar (
    input  logic       clk_ref,
    input  logic       rst_ref_n,
    input  logic       start,
    input  logic       decision,
    output logic [4:0] ladder_code,
    output logic       cmp_clk,
    output logic [4:0] result,
    output logic       done
);

  localparam logic [5:0] SETTLE_LAST = 6'd63;

  logic       settling;
  logic       converting;
  logic [5:0] timer;
  logic [2:0] phase;
  logic [4:0] trial;

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      settling    <= 1'b0;
      converting  <= 1'b0;
      timer       <= '0;
      phase       <= '0;
      trial       <= '0;
      ladder_code <= '0;
      cmp_clk     <= 1'b0;
      result      <= '0;
      done        <= 1'b0;
    end else if (start) begin
      // Put out the first trial and let the average settle
      settling    <= 1'b1;
      converting  <= 1'b0;
      timer       <= '0;
      phase       <= '0;
      trial       <= 5'b10000;
      ladder_code <= 5'b10000;
      cmp_clk     <= 1'b0;
      done        <= 1'b0;
    end else if (settling) begin
      timer <= timer + 6'd1;
      if (timer == SETTLE_LAST) begin
        settling   <= 1'b0;
        converting <= 1'b1;
      end
    end else if (converting) begin
      // Clock the comparator in the second half of each bit
      phase   <= phase + 3'd1;
      cmp_clk <= (phase + 3'd1) >= 3'd4;

      // Keep or drop the bit, then try the next
      // The decision read at the last high cycle left two cycles for its synchroniser.
      if (phase == 3'd7) begin
        if (trial[0]) begin
          converting  <= 1'b0;
          ladder_code <= decision ? ladder_code : ladder_code & ~trial;
          result      <= decision ? ladder_code : ladder_code & ~trial;
          done        <= 1'b1;
        end else begin
          ladder_code <= (decision ? ladder_code : ladder_code & ~trial) | (trial >> 1);
          trial       <= trial >> 1;
        end
      end
    end
  end

endmodule
