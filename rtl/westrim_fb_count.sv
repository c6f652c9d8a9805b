// Gray-coded count of fb_clk edges, carried into the reference domain.
module westrim_fb_count #(
  parameter int unsigned Width = 12
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             fb_clk_i,
  input  logic             en_i,
  output logic [Width-1:0] count_o
);

  // FB DOMAIN RESET
  // Released on fb_clk, which is parked while the logic is in reset.
  logic [1:0] fb_rst_q;
  logic       fb_rst_n;

  always_ff @(posedge fb_clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      fb_rst_q <= 2'b00;
    end else begin
      fb_rst_q <= {fb_rst_q[0], 1'b1};
    end
  end

  assign fb_rst_n = fb_rst_q[1];

  // COUNT ENABLE
  logic fb_en;

  westrim_sync u_fb_en_sync (
    .clk_i  (fb_clk_i),
    .rst_ni (fb_rst_n),
    .d_i    (en_i),
    .q_o    (fb_en)
  );

  // GRAY COUNTER
  // The crossing takes fb_gray_q straight from its flops, so a sample taken during an edge
  // sees one changing bit and reads either the old or the new count.
  logic [Width-1:0] fb_bin_q, fb_gray_q, fb_bin_next;

  assign fb_bin_next = fb_bin_q + 1'b1;

  always_ff @(posedge fb_clk_i or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      fb_bin_q  <= '0;
      fb_gray_q <= '0;
    end else if (fb_en) begin
      fb_bin_q  <= fb_bin_next;
      fb_gray_q <= fb_bin_next ^ (fb_bin_next >> 1);
    end
  end

  // REFERENCE DOMAIN
  logic [Width-1:0] gray_sync, bin_sync, count_q;

  westrim_sync #(.Width(Width)) u_gray_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (fb_gray_q),
    .q_o    (gray_sync)
  );

  always_comb begin
    bin_sync[Width-1] = gray_sync[Width-1];
    for (int i = Width - 2; i >= 0; i--) begin
      bin_sync[i] = bin_sync[i+1] ^ gray_sync[i];
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      count_q <= '0;
    end else begin
      count_q <= bin_sync;
    end
  end

  assign count_o = count_q;

endmodule
