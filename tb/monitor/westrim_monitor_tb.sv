// Self-checking unit testbench of the monitor engine with a behavioural front end.
`timescale 1ns / 1ps

module westrim_monitor_tb;

  // DUT
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        en = 1'b0;
  logic        start = 1'b0;
  logic        cal = 1'b0;
  logic [4:0]  div_n = 5'd16;
  logic [14:0] cnt_n = 15'd4096;
  logic [13:0] cnt_m = 14'd200;
  logic [13:0] cnt_k = 14'd41;
  logic        hit_top = 1'b0;
  logic        hit_bot = 1'b0;
  logic [6:0]  coarse, fine_top, fine_bot;
  logic        busy, done, fail;
  logic [15:0] estimate;

  westrim_monitor u_dut (
    .clk_i      (clk),
    .rst_ni     (rst_n),
    .en_i       (en),
    .start_i    (start),
    .cal_i      (cal),
    .div_n_i    (div_n),
    .cnt_n_i    (cnt_n),
    .cnt_m_i    (cnt_m),
    .cnt_k_i    (cnt_k),
    .hit_top_i  (hit_top),
    .hit_bot_i  (hit_bot),
    .coarse_o   (coarse),
    .fine_top_o (fine_top),
    .fine_bot_o (fine_bot),
    .busy_o     (busy),
    .done_o     (done),
    .fail_o     (fail),
    .estimate_o (estimate)
  );

  always #2 clk = ~clk;  // 250 MHz reference

  // FRONT END
  real    coarse_ps [128];
  real    fine_top_ps [128];
  real    fine_bot_ps [128];
  real    phase_ps;
  real    jitter_ps;
  real    window_ps;
  real    offset_top_ps;
  real    offset_bot_ps;
  longint unsigned rng_state = 64'd88172645463325252;

  // xorshift64*, so every simulator draws the same sequence
  function automatic real uniform();
    logic [63:0] x;
    x         = rng_state;
    x         = x ^ (x >> 12);
    x         = x ^ (x << 25);
    x         = x ^ (x >> 27);
    rng_state = x;
    x         = x * 64'd2685821657736338717;
    return (real'(x >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gauss();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  function automatic void set_lines(real coarse_step, real fine_step);
    for (int i = 0; i < 128; i++) begin
      coarse_ps[i]   = 40.0 + coarse_step * real'(i);
      fine_top_ps[i] = 12.0 + fine_step * real'(i);
      fine_bot_ps[i] = 12.0 + fine_step * real'(i);
    end
  endfunction

  // One decision a reference cycle against the output rising edge nearest the delayed
  // reference: a hit means the delayed reference rose first.
  function automatic logic decide(real delay, real edge_jitter, real window_sigma);
    real period, nearest;
    period = 4000.0 / real'(div_n);
    nearest = phase_ps + period * $floor((delay - phase_ps) / period + 0.5);
    return nearest + edge_jitter + window_sigma * gauss() - delay > 0.0;
  endfunction

  // STREAM REPLAY
  // With +stream, the decisions come from a file in window order, one line of two bits a
  // counted cycle, and every window's codes and counts go to the +log file.
  int     stream_fd = 0;
  int     log_fd = 0;
  int     stream_left = 0;
  logic   stream_short = 1'b0;

  always @(negedge clk) begin
    if (stream_fd != 0) begin
      logic [1:0] pair;
      if (u_dut.window_q) begin
        if ($fscanf(stream_fd, "%b\n", pair) == 1) begin
          hit_top = pair[1];
          hit_bot = pair[0];
        end else begin
          stream_short = 1'b1;
          hit_top      = 1'b0;
          hit_bot      = 1'b0;
        end
      end else begin
        hit_top = 1'b0;
        hit_bot = 1'b0;
      end
    end else begin
      real jitter;
      jitter  = jitter_ps * gauss();
      hit_top = decide(coarse_ps[coarse] + fine_top_ps[fine_top] + offset_top_ps, jitter,
                       window_ps);
      hit_bot = decide(coarse_ps[coarse] + fine_bot_ps[fine_bot] + offset_bot_ps, jitter,
                       window_ps);
    end
  end

  always @(posedge clk) begin
    if (log_fd != 0 && u_dut.win_done_q) begin
      $fdisplay(log_fd, "%0d %0d %0d %0d %0d", coarse, fine_top, fine_bot, u_dut.hits_top_q,
                u_dut.hits_bot_q);
    end
  end

  // SEQUENCES
  int passed = 0;
  int failed = 0;
  int done_count = 0;

  always @(posedge clk) begin
    if (done) done_count++;
  end

  task automatic reset_dut();
    rst_n = 1'b0;
    en    = 1'b0;
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;
    en = 1'b1;
    @(posedge clk);
  endtask

  // Returns 0 when done_o never rose within the cycle limit.
  task automatic measure(input logic with_cal, input int limit, output logic finished);
    int count;
    count    = done_count;
    #1;
    cal      = with_cal;
    start    = 1'b1;
    @(posedge clk);
    #1 start = 1'b0;
    finished = 1'b0;
    for (int i = 0; i < limit; i++) begin
      @(posedge clk);
      if (done_count != count) begin
        finished = 1'b1;
        break;
      end
    end
    #1;
  endtask

  // Estimate in ps from the engine's own calibration: dead zone times the fine step over 2z.
  function automatic real sigma_ps(real z);
    real period_fine, step;
    period_fine = real'(u_dut.period12_q) / (12.0 * 256.0);
    step        = (4000.0 / real'(div_n)) / period_fine;
    return real'(estimate) / 256.0 * step / (2.0 * z);
  endfunction

  function automatic real fine_step_ps();
    return (4000.0 / real'(div_n)) / (real'(u_dut.period12_q) / (12.0 * 256.0));
  endfunction

  task automatic check(input string name, input logic ok, input string detail);
    if (ok) begin
      passed++;
      $display("PASS %s: %s", name, detail);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  // z = sqrt(2) erfinv(1 - 2M/N) at M/N = 200/4096
  localparam real ZDefault = 1.6563238653408074;
  localparam int  Limit = 2_000_000;

  task automatic normal_case(input string name, input int ratio, input real jitter,
                             input real phase, input real coarse_step, input real fine_step);
    logic finished;
    real  sigma, error;
    reset_dut();
    div_n         = 5'(ratio);
    set_lines(coarse_step, fine_step);
    phase_ps      = phase;
    jitter_ps     = jitter;
    window_ps     = 1.0;
    offset_top_ps = 0.6;
    offset_bot_ps = -0.4;
    measure(1'b1, Limit, finished);
    if (!finished || fail) begin
      check(name, 1'b0, $sformatf("finished %0d fail %0d", finished, fail));
      return;
    end
    sigma = sigma_ps(ZDefault);
    error = (sigma / jitter - 1.0) * 100.0;
    check(name, error < 25.0 && error > -25.0
          && fine_step_ps() > 0.95 * fine_step && fine_step_ps() < 1.05 * fine_step,
          {$sformatf("N %0d, injected %.1f ps, estimate %.3f ps (%.1f %%), ", ratio, jitter,
                     sigma, error),
           $sformatf("fine step %.4f ps, codes %0d %0d %0d", fine_step_ps(), coarse, fine_top,
                     fine_bot)});
  endtask

  initial begin
    string stream_path, log_path;
    int    starts;
    logic  finished;
    real   sigma_before;

    if ($value$plusargs("stream=%s", stream_path)) begin
      // REPLAY OF A RECORDED DECISION STREAM
      if (!$value$plusargs("log=%s", log_path)) log_path = "windows.log";
      if (!$value$plusargs("starts=%d", starts)) starts = 1;
      if ($value$plusargs("n=%d", cnt_n)) ;
      if ($value$plusargs("m=%d", cnt_m)) ;
      if ($value$plusargs("k=%d", cnt_k)) ;
      if ($value$plusargs("div=%d", div_n)) ;
      stream_fd = $fopen(stream_path, "r");
      log_fd    = $fopen(log_path, "w");
      if (stream_fd == 0 || log_fd == 0) $fatal(1, "cannot open %s or %s", stream_path, log_path);
      reset_dut();
      for (int i = 0; i < starts; i++) begin
        measure(i == 0, Limit, finished);
        $fdisplay(log_fd, "result %0d %0d %0d %0d %0d %0d %0d %0d", finished, fail, estimate,
                  coarse, fine_top, fine_bot, u_dut.step12_q, u_dut.period12_q);
      end
      if (!$feof(stream_fd)) begin
        logic [1:0] pair;
        while ($fscanf(stream_fd, "%b\n", pair) == 1) stream_left++;
      end
      $fdisplay(log_fd, "stream short %0d left %0d", stream_short, stream_left);
      $fclose(log_fd);
      $finish;
    end

    // NORMAL CASES
    // Average coarse and fine steps of the monitor_fe bench at tt, ss and ff on the second
    // core's front end (blocks of commit 0d6f3a9), as AVERAGE_STEPS in model/monitor.py.
    normal_case("normal_3ps_n16", 16, 3.0, 37.0, 10.514, 0.584);
    normal_case("normal_8ps_n16", 16, 8.0, 37.0, 10.514, 0.584);
    normal_case("normal_3ps_n10_ss", 10, 3.0, 211.0, 12.684, 0.659);
    normal_case("normal_8ps_n10_ff", 10, 8.0, 90.0, 8.783, 0.511);

    // MEASURE ONLY AFTER A DRIFT OF ONE COARSE STEP
    phase_ps = phase_ps + 8.783;
    sigma_before = sigma_ps(ZDefault);
    begin
      logic [6:0] coarse_before;
      coarse_before = coarse;
      measure(1'b0, Limit, finished);
      check("measure_after_drift", finished && !fail && coarse != coarse_before
            && sigma_ps(ZDefault) > 6.0 && sigma_ps(ZDefault) < 10.0,
            $sformatf("coarse %0d to %0d, estimate %.3f ps (before %.3f ps), fail %0d",
                      coarse_before, coarse, sigma_ps(ZDefault), sigma_before, fail));
    end

    // FINE DAC AT ITS END
    // The limit cases keep the first front end's steps (8.66 and 0.525 ps at tt), which set
    // their geometry: comparator offsets of 40 ps put the top median 76 fine codes below mid-code.
    reset_dut();
    div_n = 5'd16;
    set_lines(8.66, 0.525);
    phase_ps      = 37.0;
    jitter_ps     = 3.0;
    offset_top_ps = 40.0;
    offset_bot_ps = -40.0;
    measure(1'b1, Limit, finished);
    check("fine_dac_end", finished && fail && estimate == 0,
          $sformatf("finished %0d fail %0d, codes %0d %0d %0d", finished, fail, coarse, fine_top,
                    fine_bot));

    // NO OUTPUT EDGE IN COARSE RANGE
    // A coarse line of 1 ps steps spans 40 to 233 ps with the fine line, and the output
    // edges at N = 10 sit at -100 and 300 ps.
    reset_dut();
    div_n = 5'd10;
    set_lines(1.0, 0.525);
    phase_ps      = 300.0;
    jitter_ps     = 3.0;
    offset_top_ps = 0.0;
    offset_bot_ps = 0.0;
    measure(1'b1, Limit, finished);
    check("no_edge", finished && fail && !busy,
          $sformatf("finished %0d fail %0d, coarse %0d", finished, fail, coarse));

    // MEASURE WITHOUT CALIBRATION
    reset_dut();
    measure(1'b0, 100, finished);
    check("not_calibrated", finished && fail, $sformatf("finished %0d fail %0d", finished, fail));

    // BAD PARAMETERS
    cnt_m = 14'd2048;
    measure(1'b1, 100, finished);
    check("bad_m", finished && fail, $sformatf("finished %0d fail %0d", finished, fail));
    cnt_m = 14'd200;
    div_n = 5'd9;
    measure(1'b1, 100, finished);
    check("bad_ratio", finished && fail, $sformatf("finished %0d fail %0d", finished, fail));
    div_n = 5'd16;

    // ENABLE CLEARED DURING A RUN
    set_lines(8.66, 0.525);
    phase_ps      = 37.0;
    jitter_ps     = 3.0;
    offset_top_ps = 0.0;
    offset_bot_ps = 0.0;
    cal   = 1'b1;
    start = 1'b1;
    @(posedge clk);
    #1 start = 1'b0;
    repeat (20000) @(posedge clk);
    #1 en = 1'b0;
    @(posedge clk);
    #1;
    check("enable_cleared", !busy && !done, $sformatf("busy %0d done %0d", busy, done));
    en = 1'b1;
    measure(1'b1, Limit, finished);
    check("after_enable", finished && !fail && estimate > 0,
          $sformatf("finished %0d fail %0d estimate %0d", finished, fail, estimate));

    $display("monitor bench: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "monitor bench failed");
    $finish;
  end

endmodule
