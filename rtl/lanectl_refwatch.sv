// Reference loss detector

module lanectl_refwatch (
    input  logic clk_ref,
    input  logic rst_ref_n,
    input  logic clk_fb,
    input  logic rst_fb_n,
    output logic ref_ok
);

  localparam logic [3:0] MISSING_EDGES = 4'd8;

  logic [1:0] divider;
  logic       toggle_fb;
  logic       toggle_seen;
  logic [3:0] edges;
  logic       ref_missing;
  logic       ok_clear_n;

  // Toggle every second reference cycle
  // A toggle at half the reference rate would alias to a constant when
  // clk_fb runs near half the reference, so the toggle runs at a quarter.
  always_ff @(posedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n) divider <= 2'b00;
    else divider <= divider + 2'b01;
  end

  lanectl_sync toggle_sync (
      .clk  (clk_fb),
      .rst_n(rst_fb_n),
      .d    (divider[1]),
      .q    (toggle_fb)
  );

  // Count feedback edges since the last toggle
  always_ff @(posedge clk_fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      toggle_seen <= 1'b0;
      edges       <= '0;
      ref_missing <= 1'b0;
    end else begin
      toggle_seen <= toggle_fb;
      if (toggle_fb != toggle_seen) begin
        edges       <= '0;
        ref_missing <= 1'b0;
      end else if (edges != MISSING_EDGES) begin
        edges       <= edges + 4'd1;
        ref_missing <= (edges + 4'd1 == MISSING_EDGES);
      end
    end
  end

  // Clear ref_ok at once, release it on clk_ref
  assign ok_clear_n = rst_ref_n & ~ref_missing;

  lanectl_resetsync ok_sync (
      .clk       (clk_ref),
      .rst_n     (ok_clear_n),
      .rst_sync_n(ref_ok)
  );

endmodule
