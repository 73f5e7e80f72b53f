// Feedback edge counter

module lanectl_fbcount (
    input  logic        clk_fb,
    input  logic        rst_fb_n,
    input  logic        clk_ref,
    input  logic        rst_ref_n,
    output logic [11:0] count
);

  logic [11:0] binary;
  logic [11:0] binary_next;
  logic [11:0] gray;
  logic [11:0] gray_ref;

  assign binary_next = binary + 12'd1;

  // Count feedback edges, registered in Gray code
  always_ff @(posedge clk_fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

  // Bring the Gray count over to clk_ref
  lanectl_sync #(
      .WIDTH(12)
  ) gray_sync (
      .clk  (clk_ref),
      .rst_n(rst_ref_n),
      .d    (gray),
      .q    (gray_ref)
  );

  // Convert back to binary
  always_comb begin
    for (int i = 0; i < 12; i++) count[i] = ^(gray_ref >> i);
  end

endmodule
