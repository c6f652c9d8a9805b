// Reference watchdog counted in fb_clk edges, with its flag handed back to the reference domain.
module westrim_ref_watch
  import westrim_pkg::*;
(
  input  logic clk_i,        // ref_clk
  input  logic rst_ni,       // reference domain reset, already synchronised
  input  logic fb_clk_i,
  output logic lost_o,       // fb domain: no reference toggle for RefWatchEdges fb edges
  output logic return_o      // reference domain: one cycle when a lost reference is back
);

  // REFERENCE TOGGLE
  logic ref_tog_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ref_tog_q <= 1'b0;
    end else begin
      ref_tog_q <= ~ref_tog_q;
    end
  end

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

  // CROSSINGS INTO FB
  logic tog_fb, ack_fb, ack_q;

  westrim_sync #(.Width(2)) u_fb_sync (
    .clk_i  (fb_clk_i),
    .rst_ni (fb_rst_n),
    .d_i    ({ref_tog_q, ack_q}),
    .q_o    ({tog_fb, ack_fb})
  );

  // EDGE COUNT
  // The count restarts at every toggle seen; it saturates at the limit, which sets lost_q.
  // lost_q holds until the reference domain has seen it, so a returning reference always
  // reaches the sequencer, and the gates it drives stay closed until then.
  localparam int unsigned EdgeWidth = $clog2(RefWatchEdges + 1);

  logic                 tog_last_q, lost_q;
  logic [EdgeWidth-1:0] edges_q, edges_d;

  assign edges_d = (tog_fb != tog_last_q)                 ? '0      :
                   (edges_q == EdgeWidth'(RefWatchEdges)) ? edges_q : edges_q + 1'b1;

  always_ff @(posedge fb_clk_i or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      tog_last_q <= 1'b0;
      edges_q    <= '0;
      lost_q     <= 1'b0;
    end else begin
      tog_last_q <= tog_fb;
      edges_q    <= edges_d;
      if (edges_d == EdgeWidth'(RefWatchEdges)) begin
        lost_q <= 1'b1;
      end else if (ack_fb) begin
        lost_q <= 1'b0;
      end
    end
  end

  assign lost_o = lost_q;

  // HANDSHAKE INTO THE REFERENCE DOMAIN
  logic lost_ref;

  westrim_sync u_ref_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (lost_q),
    .q_o    (lost_ref)
  );

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ack_q <= 1'b0;
    end else begin
      ack_q <= lost_ref;
    end
  end

  assign return_o = lost_ref & ~ack_q;

endmodule
