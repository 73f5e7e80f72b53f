// Window counts and lock detection

module lanectl_lock (
    input  logic        clk_ref,
    input  logic        rst_ref_n,
    input  logic [11:0] count,
    input  logic        mark_start,
    input  logic        mark_end,
    input  logic        clear,
    input  logic        track,
    output logic [11:0] window_count,
    output logic        done,
    output logic        lock_met,
    output logic        lol_met
);

  localparam logic [11:0] TARGET = 12'd256;

  logic [11:0]        start_count;
  logic [11:0]        measured;
  logic [35:0]        history;
  logic [47:0]        history_next;
  logic [2:0]         filled;
  logic [13:0]        sum;
  logic               all_edges;
  logic signed [3:0]  accumulated;
  logic signed [13:0] difference;
  logic signed [13:0] accumulated_next;

  assign measured = count - start_count;
  assign history_next = {history, measured};

  // Sum the last four windows
  always_comb begin
    sum = '0;
    all_edges = 1'b1;
    for (int k = 0; k < 4; k++) begin
      sum = sum + {2'b00, history_next[12*k+:12]};
      if (history_next[12*k+:12] == 12'd0) all_edges = 1'b0;
    end
  end

  // Accumulate the error since lock
  assign difference = $signed({2'b00, measured}) - $signed({2'b00, TARGET});
  assign accumulated_next = difference + 14'(accumulated);

  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      start_count  <= '0;
      window_count <= '0;
      done         <= 1'b0;
      history      <= '0;
      filled       <= '0;
      accumulated  <= '0;
      lock_met     <= 1'b0;
      lol_met      <= 1'b0;
    end else begin
      done <= mark_end;

      // Start the next window where the last one ended
      if (mark_start || mark_end) start_count <= count;

      // Judge the window just ended
      if (mark_end) begin
        window_count <= measured;
        if (track) begin
          accumulated <= accumulated_next[3:0];
          lol_met <= accumulated_next > 14'sd2 || accumulated_next < -14'sd2
                     || measured == 12'd0;
        end else begin
          history  <= history_next[35:0];
          filled   <= (filled == 3'd4) ? filled : filled + 3'd1;
          lock_met <= filled >= 3'd3 && sum >= 14'd1023 && sum <= 14'd1025 && all_edges;
        end
      end

      if (clear) begin
        filled      <= '0;
        accumulated <= '0;
        lock_met    <= 1'b0;
        lol_met     <= 1'b0;
      end
    end
  end

endmodule
