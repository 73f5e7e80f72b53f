// Monitor successive approximation

module lanectl_sar (
    input  logic       clk_ref,
    input  logic       rst_ref_n,
    input  logic       start,
    input  logic       decision,
    output logic [4:0] ladder_code,
    output logic       cmp_clk,
    output logic       chop,
    output logic [5:0] result,
    output logic       done
);

  // Settling cycles before each conversion, about eight of the XOR average's 25 ns time constants
  localparam int SETTLE_CYCLES = 5;
  localparam logic [2:0] SETTLE_LAST = 3'(SETTLE_CYCLES - 1);

  logic       settling;
  logic       enable;
  logic [2:0] timer;
  logic [4:0] trial;
  logic [4:0] code_a;
  logic [4:0] kept;

  assign kept = decision ? ladder_code : ladder_code & ~trial;

  // Gate the comparator clock to the low half of clk_ref
  // This is glitch-free because enable changes only at a rising edge of clk_ref, while ~clk_ref is low.
  assign cmp_clk = enable & ~clk_ref;

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      settling    <= 1'b0;
      enable      <= 1'b0;
      timer       <= '0;
      trial       <= '0;
      code_a      <= '0;
      ladder_code <= '0;
      chop        <= 1'b0;
      result      <= '0;
      done        <= 1'b0;
    end else if (start) begin
      // Put out the first trial of the direct pair and let the average settle
      settling    <= 1'b1;
      enable      <= 1'b0;
      timer       <= '0;
      trial       <= 5'b10000;
      ladder_code <= 5'b10000;
      chop        <= 1'b0;
      done        <= 1'b0;
    end else if (settling) begin
      timer <= timer + 3'd1;
      if (timer == SETTLE_LAST) begin
        settling <= 1'b0;
        enable   <= 1'b1;
      end
    end else if (enable) begin
      // Keep or drop the bit, then try the next
      // The comparator fired at the falling edge 20 ns before and its latch has settled, so its decision is read
      // without a synchroniser. The next trial settles on the ladder in the high half while the comparator precharges.
      if (!trial[0]) begin
        ladder_code <= kept | (trial >> 1);
        trial       <= trial >> 1;
      end else if (!chop) begin
        // Keep the direct code and convert the swapped pair
        code_a      <= kept;
        chop        <= 1'b1;
        settling    <= 1'b1;
        enable      <= 1'b0;
        timer       <= '0;
        trial       <= 5'b10000;
        ladder_code <= 5'b10000;
      end else begin
        // Return the difference, which cancels the pulse-width error and the comparator's offset
        enable      <= 1'b0;
        ladder_code <= kept;
        result      <= {1'b0, code_a} - {1'b0, kept};
        chop        <= 1'b0;
        done        <= 1'b1;
      end
    end
  end

endmodule
