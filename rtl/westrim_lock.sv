// Lock and loss-of-lock detection from the lock detector's early and late flags.
module westrim_lock
  import westrim_pkg::*;
(
  input  logic                  clk_i,
  input  logic                  rst_ni,
  input  logic                  clear_i,       // restart counts and windows
  input  logic                  arm_i,         // loss of lock may fire
  input  logic                  early_i,
  input  logic                  late_i,
  input  logic [CountWidth-1:0] fb_count_i,
  output logic                  locked_o,
  output logic                  loss_o
);

  // FLAG SYNCHRONISERS
  // The flags change half a reference period from this clock's edge, and are synchronised
  // anyway because their timing is not under static timing analysis.
  logic early, late, miss;

  westrim_sync #(.Width(2)) u_flag_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    ({early_i, late_i}),
    .q_o    ({early, late})
  );

  assign miss = early | late;

  // CONSECUTIVE CLEAR CYCLES
  logic [6:0] clear_count_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      clear_count_q <= '0;
    end else if (clear_i || miss) begin
      clear_count_q <= '0;
    end else if (clear_count_q != 7'(LockCycles)) begin
      clear_count_q <= clear_count_q + 1'b1;
    end
  end

  assign locked_o = (clear_count_q == 7'(LockCycles));

  // MISSES IN THE LAST 16 CYCLES
  logic [MissWindow-1:0] miss_q;
  logic [4:0]            miss_count;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      miss_q <= '0;
    end else if (clear_i) begin
      miss_q <= '0;
    end else begin
      miss_q <= {miss_q[MissWindow-2:0], miss};
    end
  end

  always_comb begin
    miss_count = '0;
    for (int i = 0; i < MissWindow; i++) begin
      miss_count = miss_count + 5'(miss_q[i]);
    end
  end

  // FREQUENCY WINDOW
  logic [8:0]            window_q;
  logic [CountWidth-1:0] window_start_q;
  logic [CountWidth-1:0] window_count;
  logic                  window_end;
  logic                  freq_bad;

  assign window_end   = (window_q == 9'(CountCycles - 1));
  assign window_count = fb_count_i - window_start_q;
  assign freq_bad     = (window_count < CountWidth'(CountTarget - FreqTolerance)) ||
                        (window_count > CountWidth'(CountTarget + FreqTolerance));

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      window_q       <= '0;
      window_start_q <= '0;
    end else if (clear_i || window_end) begin
      window_q       <= '0;
      window_start_q <= fb_count_i;
    end else begin
      window_q <= window_q + 1'b1;
    end
  end

  // LOSS OF LOCK
  assign loss_o = arm_i && ((miss_count >= 5'(MissLimit)) || (window_end && freq_bad));

endmodule
