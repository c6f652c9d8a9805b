// Self-checking testbench of westrim_ctrl closed around the behavioural loop model.
`timescale 1ps / 1fs

module westrim_tb;
  import westrim_pkg::*;

  // TEST CODES
  // Both sit inside the reset ICP2 window and differ from the reset values, so a write that is
  // refused or clamped shows.
  localparam logic [7:0] KeptIcp2 = 8'((ResetIcp2 == ResetIcp2Min + 1'b1) ? ResetIcp2Min + 2'd2
                                                                            : ResetIcp2Min + 1'b1);
  localparam logic [7:0] LowMax   = 8'(ResetIcp2Min + 3'd4);

  // DUT AND MODEL
  logic       clk, fb_clk, early, late, hit_top, hit_bot;
  logic       rst_n = 1'b0;
  logic       standby = 1'b0;
  logic [4:0] addr = '0;
  logic [7:0] wdata = '0;
  logic       we = 1'b0;
  logic [7:0] rdata;
  logic       locked;
  logic [2:0] band;
  logic [1:0] sel;
  logic [5:0] icp1, icp2;
  logic       run, pump_en, hold_en, preset, div_rst, pfd_rst;
  logic [6:0] coarse, fine_top, fine_bot;

  // INJECTION
  // Forced misses on early and fb edges added or swallowed reach the logic only, never the
  // loop model, so each lock rule can be driven alone.
  logic miss_force = 1'b0;
  logic fb_extra = 1'b0;
  logic fb_swallow = 1'b0;
  logic early_dut, fb_dut;

  assign early_dut = early | miss_force;
  assign fb_dut    = (fb_clk & !fb_swallow) | fb_extra;

  westrim_ctrl u_dut (
    .clk_i       (clk),
    .rst_ni      (rst_n),
    .standby_i   (standby),
    .reg_addr_i  (addr),
    .reg_wdata_i (wdata),
    .reg_we_i    (we),
    .reg_rdata_o (rdata),
    .locked_o    (locked),
    .band_o      (band),
    .sel_o       (sel),
    .icp1_o      (icp1),
    .icp2_o      (icp2),
    .run_o       (run),
    .pump_en_o   (pump_en),
    .hold_en_o   (hold_en),
    .preset_o    (preset),
    .div_rst_o   (div_rst),
    .pfd_rst_o   (pfd_rst),
    .coarse_o    (coarse),
    .fine_top_o  (fine_top),
    .fine_bot_o  (fine_bot),
    .fb_clk_i    (fb_dut),
    .early_i     (early_dut),
    .late_i      (late),
    .hit_top_i   (hit_top),
    .hit_bot_i   (hit_bot)
  );

  westrim_loop_model u_model (
    .ref_clk_o  (clk),
    .fb_clk_o   (fb_clk),
    .early_o    (early),
    .late_o     (late),
    .hit_top_o  (hit_top),
    .hit_bot_o  (hit_bot),
    .band_i     (band),
    .sel_i      (sel),
    .icp1_i     (icp1),
    .icp2_i     (icp2),
    .run_i      (run),
    .pump_en_i  (pump_en),
    .hold_en_i  (hold_en),
    .preset_i   (preset),
    .div_rst_i  (div_rst),
    .pfd_rst_i  (pfd_rst),
    .coarse_i   (coarse),
    .fine_top_i (fine_top),
    .fine_bot_i (fine_bot)
  );

  // CHECKS
  int    checks = 0;
  int    failures = 0;
  string case_name;

  task automatic check(input bit ok, input string name, input string detail);
    checks++;
    if (ok) begin
      $display("CHECK %s PASS %s", name, detail);
    end else begin
      failures++;
      $display("CHECK %s FAIL %s", name, detail);
    end
  endtask

  task automatic finish_case();
    $display("RESULT case=%s checks=%0d failures=%0d sim_us=%0.3f", case_name, checks, failures,
             $realtime / 1.0e6);
    $finish;
  endtask

  // EVENT COUNTERS
  int  preset_rises = 0;
  int  search_entries = 0;
  int  lock_rises = 0;
  int  lock_falls = 0;
  int  gray_errors = 0;
  real t_lock = 0.0;
  real t_unlock = 0.0;
  real t_preset = 0.0;

  always @(posedge preset) begin
    preset_rises++;
    t_preset = $realtime;
  end

  always @(posedge locked) begin
    lock_rises++;
    t_lock = $realtime;
  end

  always @(negedge locked) begin
    lock_falls++;
    t_unlock = $realtime;
  end

  int  pump_falls = 0;

  always @(u_dut.state_q) begin
    if (u_dut.state_q == StSearch) search_entries++;
  end

  always @(negedge pump_en) pump_falls++;

  int fail_events = 0;

  always @(posedge clk) if (u_dut.lock_fail) fail_events++;

  // TRACE
  bit trace = 1'b0;

  always @(posedge clk) begin
    if (trace && u_dut.mon_done) begin
      $display("TRACE %0.2f us monitor done fail %0d estimate %0d icp2 %0d coarse %0d fine %0d %0d",
               $realtime / 1.0e6, u_dut.mon_fail, u_dut.mon_estimate, icp2, coarse, fine_top, fine_bot);
    end
  end

  always @(u_dut.u_monitor.state_q) begin
    if (trace) $display("TRACE %0.2f us monitor state %0d coarse %0d", $realtime / 1.0e6,
                        u_dut.u_monitor.state_q, coarse);
  end

  // The crossing is safe only if each fb edge changes one bit of the Gray count.
  logic [CountWidth-1:0] gray_last = '0;

  always @(u_dut.u_fb_count.fb_gray_q) begin
    logic [CountWidth-1:0] change;
    change = u_dut.u_fb_count.fb_gray_q ^ gray_last;
    if (u_dut.u_fb_count.fb_gray_q != '0 && $countones(change) != 1) gray_errors++;
    gray_last = u_dut.u_fb_count.fb_gray_q;
  end

  // REGISTER ACCESS
  task automatic write_reg(input logic [4:0] a, input logic [7:0] d);
    @(negedge clk);
    addr  = a;
    wdata = d;
    we    = 1'b1;
    @(negedge clk);
    we    = 1'b0;
  endtask

  task automatic read_reg(input logic [4:0] a, output logic [7:0] d);
    @(negedge clk);
    addr = a;
    #1;
    d = rdata;
  endtask

  // WAITS
  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
  endtask

  task automatic wait_locked(input real timeout_us, output bit ok);
    real t_end;
    t_end = $realtime + timeout_us * 1.0e6;
    while (!locked && $realtime < t_end) @(posedge clk);
    ok = locked;
  endtask

  task automatic wait_state(input seq_state_e st, input real timeout_us, output bit ok);
    real t_end;
    t_end = $realtime + timeout_us * 1.0e6;
    while (u_dut.state_q != st && $realtime < t_end) @(posedge clk);
    ok = (u_dut.state_q == st);
  endtask

  task automatic wait_trim(input real timeout_us, output bit ok);
    real t_end;
    t_end = $realtime + timeout_us * 1.0e6;
    while (u_dut.trim_pending_q && $realtime < t_end) @(posedge clk);
    ok = !u_dut.trim_pending_q;
  endtask

  // The reset synchroniser holds the registers for two reference edges after rst_n rises, so
  // the first write lands on the third.
  task automatic reset_dut();
    rst_n = 1'b0;
    cycles(4);
    @(negedge clk);
    rst_n = 1'b1;
    cycles(2);
  endtask

  // SETUP WRITES
  // Every setup write is read back, so that a write lost or clamped stops the case's claims.
  task automatic setup_write(input logic [4:0] a, input logic [7:0] d, input string tag);
    logic [7:0] back;
    write_reg(a, d);
    read_reg(a, back);
    check(back == d, {"setup_", tag}, $sformatf("wrote %0d, read %0d", d, back));
  endtask

  // EXPECTED BAND
  // Band whose count at mid-span control is nearest 256; a band within one count of the
  // best is accepted too, since the window count has one count of quantisation.
  function automatic real preset_count(int b, int s);
    real f;
    f = u_model.band_center[b] * u_model.corner *
        (1.0 + u_model.pushing * (u_model.vdd - u_model.vdd_nominal) / u_model.vdd_nominal);
    return f / real'(10 + 2 * s) * 1024.0;
  endfunction

  function automatic bit band_ok(int got, int s);
    real best, err;
    best = 1.0e9;
    for (int b = 0; b < 8; b++) begin
      err = preset_count(b, s) - 256.0;
      if (err < 0.0) err = -err;
      if (err < best) best = err;
    end
    err = preset_count(got, s) - 256.0;
    if (err < 0.0) err = -err;
    return err <= best + 1.0;
  endfunction

  function automatic real ratio_error(int s);
    real f;
    f = u_model.f_ring / real'(10 + 2 * s);
    return (f - 0.25) / 0.25;
  endfunction

  // sqrt(2) erfinv(1 - 2 M/N) at M/N = 200/4096
  localparam real MonitorZ = 1.6563;

  // COMMON STEPS
  task automatic monitor_off();
    setup_write(AddrCtrl, 8'h00, "ctrl");
  endtask

  task automatic cold_lock(input string tag, input int s, output bit ok);
    int  entries;
    real t0;
    t0 = $realtime;
    wait_locked(40.0, ok);
    check(ok, {tag, "_locked"}, $sformatf("lock after %0.2f us", ($realtime - t0) / 1.0e6));
    if (!ok) return;
    check(band_ok(int'(band), s), {tag, "_band"},
          $sformatf("band %0d, preset count %0.1f", band, preset_count(int'(band), s)));
    cycles(200);
    check(locked && (ratio_error(s) < 0.001 && ratio_error(s) > -0.001), {tag, "_frequency"},
          $sformatf("fb off by %0.4f %%", ratio_error(s) * 100.0));
  endtask

  // CASES
  // ICP1 is first set to a code no SEL loads, so that the SEL write's load shows.
  localparam logic [7:0] OddIcp1 = 8'd31;

  task automatic case_cold(input int s);
    bit  ok;
    logic [7:0] d;
    reset_dut();
    monitor_off();
    setup_write(AddrIcp1, OddIcp1, "icp1");
    setup_write(AddrSel, 8'(s), "sel");
    cold_lock($sformatf("cold_sel%0d", s), s, ok);
    read_reg(AddrIcp1, d);
    check(d == 8'(icp1_for_sel(2'(s))), "icp1_for_sel", $sformatf("icp1 %0d", d));
    read_reg(AddrStatus, d);
    check(d == 8'h01, "status", $sformatf("status 0x%02h", d));
  endtask

  task automatic case_gap();
    bit ok;
    u_model.span = 0.005;
    reset_dut();
    monitor_off();
    wait_state(StFail, 80.0, ok);
    check(ok, "band_fail_reached", $sformatf("state %0d at %0.2f us", u_dut.state_q, $realtime / 1.0e6));
    check(lock_rises == 0, "never_locked", $sformatf("%0d lock declarations", lock_rises));
    check(search_entries == 2, "two_searches", $sformatf("%0d band searches", search_entries));
    cycles(4);
    check(u_dut.band_fail_q && !pump_en && div_rst && pfd_rst, "loop_in_reset",
          $sformatf("band_fail %0d pump_en %0d div_rst %0d", u_dut.band_fail_q, pump_en, div_rst));
    write_reg(AddrSel, 8'd3);
    cycles(4);
    check(!u_dut.band_fail_q && u_dut.state_q == StPreset, "sel_write_restarts",
          $sformatf("state %0d", u_dut.state_q));
  endtask

  task automatic case_supply_step();
    bit ok;
    int held_band, entries, falls, pumps;
    u_model.corner      = 0.88;
    u_model.vdd_nominal = 0.665;
    u_model.vdd         = 0.665;
    reset_dut();
    monitor_off();
    cold_lock("ss_top", 3, ok);
    if (!ok) return;
    check(band == 3'd0, "top_band", $sformatf("band %0d", band));
    cycles(500);
    held_band = int'(band);
    entries   = search_entries;
    falls     = lock_falls;
    pumps     = pump_falls;
    u_model.vdd = 0.665 * 0.95;
    cycles(50);
    wait_locked(20.0, ok);
    cycles(300);
    check(locked, "relocked", $sformatf("loss events %0d, locked %0d", lock_falls - falls, locked));
    check(pump_falls == pumps, "pumps_kept_running", $sformatf("%0d pump stops", pump_falls - pumps));
    check(int'(band) == held_band && search_entries == entries, "own_band",
          $sformatf("band %0d, searches %0d", band, search_entries - entries));
    check(!u_dut.band_fail_q, "no_band_fail", "");
    u_model.vdd = 0.665;
    cycles(50);
    wait_locked(20.0, ok);
    cycles(300);
    check(locked && int'(band) == held_band && search_entries == entries, "step_back",
          $sformatf("band %0d, searches %0d", band, search_entries - entries));
  endtask

  task automatic case_sel_write();
    bit ok;
    logic [7:0] d;
    reset_dut();
    monitor_off();
    cold_lock("sel3", 3, ok);
    if (!ok) return;
    write_reg(AddrSel, 8'd1);
    cycles(2);
    check(!locked && u_dut.state_q == StPreset, "search_started",
          $sformatf("locked %0d state %0d", locked, u_dut.state_q));
    cold_lock("sel1", 1, ok);
    read_reg(AddrIcp1, d);
    check(d == 8'(icp1_for_sel(2'd1)), "icp1_loaded", $sformatf("icp1 %0d", d));
  endtask

  task automatic case_lead(input real leak, input string tag);
    bit  ok;
    real t0;
    int  rises;
    reset_dut();
    monitor_off();
    cold_lock(tag, 3, ok);
    if (!ok) return;
    cycles(300);
    rises = lock_rises;
    u_model.leak_ps = leak;
    t0 = $realtime;
    while (locked && $realtime < t0 + 4.0e6) @(posedge clk);
    check(!locked, {tag, "_loss"}, $sformatf("loss %0.0f ns after the offset, error %0.0f ps",
          ($realtime - t0) / 1.0e3, u_model.last_error));
    cycles(400);
    check(leak > 0.0 ? u_model.last_error < -170.0 && u_model.last_error > -230.0
                     : u_model.last_error > 170.0 && u_model.last_error < 230.0, {tag, "_offset"},
          $sformatf("fb minus ref %0.0f ps while retrying, locked %0d", u_model.last_error, locked));
    wait_state(StFail, 80.0, ok);
    check(ok && lock_rises == rises, {tag, "_no_relock"},
          $sformatf("band_fail %0d, lock declarations %0d", u_dut.band_fail_q, lock_rises - rises));
  endtask

  task automatic case_wake();
    bit  ok;
    int  entries, rises_p, fails, held_band;
    real t_wake, t_div, t_pump, t_hold;
    logic [7:0] d;
    reset_dut();
    monitor_off();
    setup_write(AddrIcp2, KeptIcp2, "icp2");
    setup_write(AddrSel, 8'd2, "sel");
    cold_lock("before_standby", 2, ok);
    if (!ok) return;
    cycles(500);
    held_band = int'(band);
    entries = search_entries;
    rises_p = preset_rises;
    fails   = fail_events;
    standby = 1'b1;
    cycles(4);
    check(!run && !pump_en && !hold_en && div_rst && !locked, "standby_outputs",
          $sformatf("run %0d pump %0d hold %0d div_rst %0d", run, pump_en, hold_en, div_rst));
    #(20.0e6);
    check(int'(band) == held_band && icp2 == KeptIcp2[5:0] && sel == 2'd2, "codes_kept",
          $sformatf("band %0d icp2 %0d sel %0d", band, icp2, sel));
    standby = 1'b0;
    t_wake  = $realtime;
    @(posedge hold_en);
    t_hold = $realtime;
    @(negedge div_rst);
    t_div = $realtime;
    @(posedge pump_en);
    t_pump = $realtime;
    check(t_div - t_hold >= 100.0e3, "bias_wait", $sformatf("%0.0f ns from hold to divider release",
          (t_div - t_hold) / 1.0e3));
    check(t_pump - t_div > 3000.0 && t_pump - t_div < 5000.0, "pumps_next_edge",
          $sformatf("%0.0f ps from release to pumps", t_pump - t_div));
    wait_locked(5.0, ok);
    check(ok, "relock", $sformatf("lock %0.3f us after wake", ($realtime - t_wake) / 1.0e6));
    cycles(1000);
    check(locked && search_entries == entries && preset_rises == rises_p && fail_events == fails,
          "no_band_search", $sformatf("searches %0d, presets %0d, lock failures %0d",
          search_entries - entries, preset_rises - rises_p, fail_events - fails));
    read_reg(AddrIcp2, d);
    check(d == KeptIcp2, "register_kept", $sformatf("icp2 %0d", d));
  endtask

  task automatic case_dead_wake();
    bit  ok;
    int  rises_p;
    real t_wake;
    reset_dut();
    monitor_off();
    cold_lock("before_standby", 3, ok);
    if (!ok) return;
    cycles(300);
    standby = 1'b1;
    #(5.0e6);
    u_model.dead = 1'b1;
    rises_p = preset_rises;
    standby = 1'b0;
    t_wake  = $realtime;
    #(1.5e6);
    check(preset_rises > rises_p, "timed_out", $sformatf("preset %0.0f ns after wake",
          (t_preset - t_wake) / 1.0e3));
    u_model.dead = 1'b0;
    wait_locked(40.0, ok);
    check(ok && !u_dut.band_fail_q, "recovered",
          $sformatf("lock %0.2f us after wake, band %0d", ($realtime - t_wake) / 1.0e6, band));
    check(band_ok(int'(band), 3), "band", $sformatf("band %0d", band));
  endtask

  // Wake at four ring phases at divider release; each must relock in its band without search.
  int misses = 0;

  always @(posedge clk) if (u_dut.u_lock.miss) misses++;

  task automatic case_wake_phases();
    bit  ok;
    int  entries, falls, seen;
    real phases[4] = '{0.05, 0.3, 0.55, 0.8};
    reset_dut();
    monitor_off();
    cold_lock("before_standby", 3, ok);
    if (!ok) return;
    cycles(500);
    entries = search_entries;
    foreach (phases[i]) begin
      u_model.wake_phase = phases[i];
      standby = 1'b1;
      #(20.0e6);
      falls   = fail_events;
      standby = 1'b0;
      @(posedge pump_en);
      seen = misses;
      cycles(128);
      seen = misses - seen;
      wait_locked(5.0, ok);
      cycles(600);
      check(ok && locked && fail_events == falls && search_entries == entries,
            $sformatf("phase_%0.2f", phases[i]),
            $sformatf("%0d misses under the mask, lock failures %0d, searches %0d",
                      seen, fail_events - falls, search_entries - entries));
    end
  endtask

  // The band drifts out of reach during standby. Loss of lock after the mask retries in place,
  // with the pumps running, and a full search then finds the new band.
  task automatic case_wake_drift();
    bit  ok;
    int  entries, rises_p;
    real t_wake;
    reset_dut();
    monitor_off();
    cold_lock("before_standby", 3, ok);
    if (!ok) return;
    cycles(300);
    standby = 1'b1;
    #(5.0e6);
    u_model.corner = 0.9;
    entries = search_entries;
    rises_p = preset_rises;
    standby = 1'b0;
    t_wake  = $realtime;
    wait_locked(60.0, ok);
    cycles(300);
    check(ok && locked && !u_dut.band_fail_q, "relocked",
          $sformatf("lock %0.2f us after wake", ($realtime - t_wake) / 1.0e6));
    check(preset_rises - rises_p == 1 && search_entries - entries == 1, "retry_order",
          $sformatf("presets %0d, searches %0d", preset_rises - rises_p, search_entries - entries));
    check(band_ok(int'(band), 3) && band != 3'd1, "new_band", $sformatf("band %0d", band));
  endtask

  // A sel write in standby waits for wake and then searches.
  task automatic case_sel_in_standby();
    bit ok;
    int entries;
    reset_dut();
    monitor_off();
    cold_lock("before_standby", 3, ok);
    if (!ok) return;
    standby = 1'b1;
    cycles(50);
    entries = search_entries;
    write_reg(AddrSel, 8'd2);
    cycles(200);
    check(u_dut.state_q == StStandby && !run, "stays_in_standby", $sformatf("state %0d", u_dut.state_q));
    standby = 1'b0;
    cold_lock("after_wake", 2, ok);
    check(search_entries == entries + 1, "searched_at_wake", $sformatf("searches %0d", search_entries - entries));
  endtask

  task automatic case_standby_search();
    bit ok;
    int entries;
    reset_dut();
    monitor_off();
    wait_state(StSearch, 2.0, ok);
    cycles(600);
    check(u_dut.state_q == StSearch, "in_search", $sformatf("state %0d", u_dut.state_q));
    standby = 1'b1;
    #(5.0e6);
    entries = search_entries;
    standby = 1'b0;
    wait_state(StSearch, 2.0, ok);
    cycles(2);
    check(ok && search_entries == entries + 1 && band == 3'b100, "search_restarts",
          $sformatf("searches %0d, band %0d", search_entries - entries, band));
    cold_lock("after_wake", 3, ok);
  endtask

  // The monitor cases run at the reset count, N = 4096. At N = 1024 the estimate scatters by
  // about 4 % near 10 ps, as much as trim_limit's 0.4 ps a code, and that trim stops early.
  task automatic case_monitor_fail(input string tag);
    bit ok;
    logic [7:0] d;
    reset_dut();
    setup_write(AddrCtrl, 8'h03, "ctrl");
    setup_write(AddrIcp2, KeptIcp2, "icp2");
    cold_lock(tag, 3, ok);
    if (!ok) return;
    wait_trim(30000.0, ok);
    read_reg(AddrStatus, d);
    check(ok && d[StatusMonitorFail] && !d[StatusTrimDone], {tag, "_monitor_fail"},
          $sformatf("status 0x%02h, coarse %0d, fine %0d %0d", d, coarse, fine_top, fine_bot));
    check(icp2 == KeptIcp2[5:0] && locked, {tag, "_icp2_kept"}, $sformatf("icp2 %0d", icp2));
  endtask

  task automatic case_fine_end();
    u_model.sigma_ps = 40.0;
    case_monitor_fail("fine_end");
  endtask

  task automatic case_cal_fail();
    u_model.coarse_step = 0.05;
    u_model.fine_step   = 0.05;
    u_model.coarse_zero = 120.0;
    case_monitor_fail("no_edge");
  endtask

  task automatic case_trim(input int best, input int expect_code, input int s, input string tag);
    bit ok;
    logic [7:0] d;
    u_model.trim_curve = 1'b1;
    u_model.sigma_best = best;
    reset_dut();
    setup_write(AddrCtrl, 8'h03, "ctrl");
    setup_write(AddrSel, 8'(s), "sel");
    cold_lock(tag, s, ok);
    if (!ok) return;
    wait_trim(30000.0, ok);
    read_reg(AddrStatus, d);
    check(ok && d[StatusTrimDone] && !d[StatusMonitorFail], {tag, "_done"}, $sformatf("status 0x%02h", d));
    check(int'(icp2) == expect_code, {tag, "_code"}, $sformatf("icp2 %0d, least jitter at %0d", icp2, expect_code));
    check(locked, {tag, "_locked"}, "");
    check_estimate(tag);
  endtask

  // The estimate must follow the rising edge's jitter at the final code, within 25 %.
  task automatic check_estimate(input string tag);
    logic [7:0] low, high;
    real sigma, expect_ps;
    int  distance;
    read_reg(AddrEstLow, low);
    read_reg(AddrEstHigh, high);
    sigma = real'({high, low}) / 256.0 * u_model.fine_step / (2.0 * MonitorZ);
    distance = int'(icp2) - u_model.sigma_best;
    if (distance < 0) distance = -distance;
    expect_ps = u_model.sigma_min + u_model.sigma_slope * real'(distance);
    check(sigma > 0.75 * expect_ps && sigma < 1.25 * expect_ps, {tag, "_estimate"},
          $sformatf("estimate %0.2f ps, rising edge %0.2f ps", sigma, expect_ps));
  endtask

  // JITTER TABLE CASES
  // The loop model reads the table named by +jitter_table.
  function automatic int table_least(int low, int high);
    int best;
    best = low;
    for (int c = low; c <= high; c++) begin
      if (u_model.table_sigma[c] < u_model.table_sigma[best]) best = c;
    end
    return best;
  endfunction

  function automatic real estimate_ps(logic [15:0] estimate);
    return real'(estimate) / 256.0 * u_model.fine_step / (2.0 * MonitorZ);
  endfunction

  task automatic read_estimate(output logic [15:0] estimate);
    logic [7:0] low, high;
    read_reg(AddrEstLow, low);
    read_reg(AddrEstHigh, high);
    estimate = {high, low};
  endtask

  task automatic case_trim_table();
    bit ok;
    int least, distance;
    logic [7:0]  status, low, high;
    logic [15:0] estimate;
    real sigma;
    check(u_model.table_mode, "table_loaded", u_model.table_path);
    if (!u_model.table_mode) return;
    reset_dut();
    setup_write(AddrCtrl, 8'h03, "ctrl");
    cold_lock("trim_table", 3, ok);
    if (!ok) return;
    read_reg(AddrIcp2Min, low);
    read_reg(AddrIcp2Max, high);
    least = table_least(int'(low), int'(high));
    wait_trim(30000.0, ok);
    read_reg(AddrStatus, status);
    check(ok && status[StatusTrimDone] && !status[StatusMonitorFail], "trim_table_done",
          $sformatf("status 0x%02h", status));
    distance = int'(icp2) - least;
    if (distance < 0) distance = -distance;
    check(distance <= 1, "trim_table_code", $sformatf("icp2 %0d, least jitter at %0d", icp2, least));
    check(locked, "trim_table_still_locked", "");
    read_estimate(estimate);
    sigma = estimate_ps(estimate);
    check(sigma > 0.75 * u_model.table_sigma[icp2] && sigma < 1.25 * u_model.table_sigma[icp2],
          "trim_table_estimate", $sformatf("estimate %0.2f ps, table %0.2f ps", sigma,
          u_model.table_sigma[icp2]));
  endtask

  // TRIM STUDY
  // From lock at one ratio: the trim from the nominal code, then the estimate at each code
  // with the trim off unless +no_sweep. The monitor measures only while a trim is pending,
  // which a write of SEL arms, so each code costs a relock and a full calibration.
  task automatic case_trim_study();
    bit ok;
    int s, low, high, mon_n;
    logic [7:0]  status, value;
    logic [15:0] estimate;
    if (!$value$plusargs("sel=%d", s) || s < 0 || s > 3) begin
      check(1'b0, "sel_given", "+sel=0 to 3 is needed");
      return;
    end
    check(u_model.table_mode, "table_loaded", u_model.table_path);
    if (!u_model.table_mode) return;
    if (!$value$plusargs("mon_n=%d", mon_n)) mon_n = int'(ResetMonN);
    reset_dut();
    write_reg(AddrCtrl, 8'h03);
    write_reg(AddrMonN, 8'(mon_n));
    if (s != int'(ResetSel)) write_reg(AddrSel, 8'(s));
    read_reg(AddrSel, value);
    check(int'(value) == s, "sel_written", $sformatf("sel %0d", value));
    read_reg(AddrMonN, value);
    check(int'(value) == mon_n, "mon_n_written", $sformatf("mon_n %0d", value));
    read_reg(AddrIcp2Min, value);
    low = int'(value);
    read_reg(AddrIcp2Max, value);
    high = int'(value);
    $display("TRIM setup ratio=%0d fine_step_ps=%0.6f n=%0d m=%0d low=%0d high=%0d", 10 + 2 * s,
             u_model.fine_step, u_dut.u_monitor.cnt_n_i, u_dut.u_monitor.cnt_m_i, low, high);
    cold_lock("study", s, ok);
    if (!ok) return;

    // trim from the nominal code
    wait_trim(30000.0, ok);
    read_reg(AddrStatus, status);
    read_estimate(estimate);
    check(ok && status[StatusTrimDone] && !status[StatusMonitorFail] && locked, "trim_ended",
          $sformatf("status 0x%02h, icp2 %0d", status, icp2));
    $display("TRIM end code=%0d estimate=%0d status=0x%02h", icp2, estimate, status);

    // estimate at each code, trim off
    if ($test$plusargs("no_sweep")) return;
    write_reg(AddrCtrl, 8'h02);
    for (int c = low; c <= high; c++) begin
      write_reg(AddrIcp2, 8'(c));
      write_reg(AddrSel, 8'(s));
      cycles(2);
      wait_locked(40.0, ok);
      if (ok) wait_trim(30000.0, ok);
      read_reg(AddrStatus, status);
      read_estimate(estimate);
      check(ok && !status[StatusMonitorFail] && int'(icp2) == c && locked, $sformatf("code_%0d", c),
            $sformatf("status 0x%02h, icp2 %0d", status, icp2));
      $display("TRIM code=%0d estimate=%0d status=0x%02h", c, estimate, status);
    end
  endtask

  task automatic expect_reset_outputs(input string tag);
    check(!run && !pump_en && hold_en && !preset && div_rst && pfd_rst && !locked &&
          band == 3'b100 && sel == ResetSel && icp1 == icp1_for_sel(ResetSel) && icp2 == ResetIcp2,
          {tag, "_outputs"}, $sformatf("run %0d pump %0d hold %0d preset %0d div %0d pfd %0d band %0d sel %0d icp %0d %0d",
          run, pump_en, hold_en, preset, div_rst, pfd_rst, band, sel, icp1, icp2));
  endtask

  // Each phase starts with ICP2 away from its reset value, and after the reset the
  // synchroniser is waited out before STATUS and ICP2 are read: STATUS must show the preset
  // of a new search and nothing else, and ICP2 its reset value.
  task automatic reset_at(input string tag, input bit reached);
    logic [7:0] d;
    check(reached, {tag, "_reached"}, $sformatf("state %0d, monitor %0d", u_dut.state_q, u_dut.mon_state_q));
    #(1234.0);
    rst_n = 1'b0;
    #(10.0);
    expect_reset_outputs(tag);
    cycles(3);
    @(negedge clk);
    standby = 1'b0;
    rst_n   = 1'b1;
    cycles(3);
    read_reg(AddrStatus, d);
    check(d == 8'h20, {tag, "_status"}, $sformatf("status 0x%02h", d));
    read_reg(AddrIcp2, d);
    check(d == 8'(ResetIcp2), {tag, "_icp2_reset"}, $sformatf("icp2 %0d", d));
  endtask

  task automatic phase_setup(input bit monitor);
    if (!monitor) monitor_off();
    setup_write(AddrIcp2, KeptIcp2, "icp2");
  endtask

  task automatic case_reset_phases();
    bit ok;
    reset_dut();
    phase_setup(1'b0);
    wait_state(StPreset, 1.0, ok);
    reset_at("preset", ok);
    phase_setup(1'b0);
    wait_state(StSearch, 2.0, ok);
    cycles(300);
    reset_at("search", ok);
    phase_setup(1'b0);
    wait_state(StAlign, 10.0, ok);
    reset_at("align", ok);
    phase_setup(1'b0);
    wait_state(StLock, 10.0, ok);
    cycles(20);
    reset_at("acquire", ok && !locked);
    phase_setup(1'b0);
    wait_locked(20.0, ok);
    cycles(100);
    reset_at("locked", ok);
    phase_setup(1'b1);
    setup_write(AddrMonN, 8'd1, "mon_n");
    while (u_dut.mon_state_q != 3'd1 && $realtime < 400.0e6) @(posedge clk);
    cycles(100);
    reset_at("calibrate", u_dut.mon_state_q == 3'd1);
    phase_setup(1'b1);
    setup_write(AddrMonN, 8'd1, "mon_n");
    while (u_dut.mon_state_q != 3'd4 && $realtime < 800.0e6) @(posedge clk);
    cycles(100);
    reset_at("trim", u_dut.mon_state_q == 3'd4);
    phase_setup(1'b0);
    wait_locked(20.0, ok);
    standby = 1'b1;
    wait_state(StStandby, 1.0, ok);
    cycles(100);
    reset_at("standby", ok);
    phase_setup(1'b0);
    wait_locked(20.0, ok);
    standby = 1'b1;
    wait_state(StStandby, 1.0, ok);
    standby = 1'b0;
    wait_state(StWake, 1.0, ok);
    cycles(10);
    reset_at("wake", ok);
    u_model.span = 0.005;
    phase_setup(1'b0);
    wait_state(StFail, 80.0, ok);
    reset_at("fail", ok);
    u_model.span = 0.08;
    monitor_off();
    cold_lock("after_resets", 3, ok);
  endtask

  task automatic bad_write(input logic [4:0] a, input logic [7:0] d, input logic [4:0] read_addr,
                           input logic [7:0] expect_value, input string tag);
    logic [7:0] status, value;
    write_reg(a, d);
    read_reg(AddrStatus, status);
    read_reg(read_addr, value);
    check(status[StatusWriteError] && value == expect_value, tag,
          $sformatf("status 0x%02h, value %0d, expected %0d", status, value, expect_value));
    write_reg(AddrStatus, 8'h08);
    read_reg(AddrStatus, status);
    check(!status[StatusWriteError], {tag, "_cleared"}, $sformatf("status 0x%02h", status));
  endtask

  task automatic case_bad_writes();
    bit ok;
    int entries;
    logic [7:0] status;
    reset_dut();
    monitor_off();
    setup_write(AddrSel, 8'd2, "sel");
    setup_write(AddrMonN, 8'd5, "mon_n");
    setup_write(AddrMonM, 8'd150, "mon_m");
    setup_write(AddrMonK, 8'd30, "mon_k");
    wait_locked(40.0, ok);
    check(ok, "locked", "");
    entries = search_entries;
    bad_write(AddrSel, 8'd4, AddrSel, 8'd2, "sel_4");
    bad_write(AddrSel, 8'd255, AddrSel, 8'd2, "sel_255");
    check(locked && search_entries == entries, "bad_sel_no_search", $sformatf("searches %0d", search_entries - entries));
    bad_write(AddrMonN, 8'd0, AddrMonN, 8'd5, "n_0");
    bad_write(AddrMonN, 8'd17, AddrMonN, 8'd5, "n_17");
    bad_write(AddrMonM, 8'd0, AddrMonM, 8'd150, "m_0");
    bad_write(AddrMonK, 8'd0, AddrMonK, 8'd30, "k_0");
    // ICP2_MAX comes down first, so that ICP2 can be written above it.
    write_reg(AddrIcp2Max, LowMax);
    bad_write(AddrIcp2Min, LowMax + 1'b1, AddrIcp2Min, 8'(ResetIcp2Min), "min_above_max");
    bad_write(AddrIcp2Max, 8'(ResetIcp2Min - 1'b1), AddrIcp2Max, LowMax, "max_below_min");
    bad_write(AddrIcp1, 8'd64, AddrIcp1, 8'd63, "icp1_clamped");
    bad_write(AddrIcp2, 8'(ResetIcp2Min - 1'b1), AddrIcp2, 8'(ResetIcp2Min), "icp2_below_min");
    bad_write(AddrIcp2, LowMax + 1'b1, AddrIcp2, LowMax, "icp2_above_max");
    bad_write(AddrIcp2Max, 8'd99, AddrIcp2Max, 8'd63, "max_clamped");
    bad_write(AddrBand, 8'd1, AddrBand, 8'(band), "read_only");
    bad_write(5'h1f, 8'd1, 5'h1f, 8'd0, "unmapped");
    bad_write(AddrCtrl, 8'h81, AddrCtrl, 8'h01, "ctrl_reserved");
    write_reg(AddrIcp2, 8'(ResetIcp2Min + 1'b1));
    write_reg(AddrIcp2Min, 8'(ResetIcp2Min + 2'd3));
    read_reg(AddrIcp2, status);
    check(status == 8'(ResetIcp2Min + 2'd3), "icp2_follows_min", $sformatf("icp2 %0d", status));
    write_reg(AddrMonM, 8'd200);
    write_reg(AddrMonK, 8'd41);
    write_reg(AddrMonN, 8'd16);
    read_reg(AddrStatus, status);
    check(!status[StatusWriteError] && u_dut.u_monitor.cnt_n_i == 15'd16384 &&
          u_dut.u_monitor.cnt_m_i == 14'd800 && u_dut.u_monitor.cnt_k_i == 14'd164, "n_16",
          $sformatf("n %0d m %0d k %0d", u_dut.u_monitor.cnt_n_i, u_dut.u_monitor.cnt_m_i,
          u_dut.u_monitor.cnt_k_i));
    check(locked && search_entries == entries, "still_locked", "");
  endtask

  // SEL AT EVERY CYCLE OF STANDBY AND WAKE
  // One SEL write a pass, on cycle pos after standby entry (pos 0 is the edge that enters
  // standby), until a pass writes after the wake exit. Each write must run one full search at
  // wake and lock at its new ratio with no lock failure, from lock or from band_fail.
  localparam int StandbyHold = 3;    // cycles from standby entry to standby_i falling

  task automatic sel_pass(input int pos, input int s, input bit from_fail, output bit in_range);
    bit  ok;
    int  entries, fails, rises_p;
    seq_state_e at_write;
    logic [7:0] d;
    string tag;
    tag = $sformatf("%s_c%0d", from_fail ? "fail_sel" : "lock_sel", pos);
    entries = search_entries;
    fails   = fail_events;
    standby = 1'b1;
    do begin
      @(posedge clk);
      #1;
    end while (!u_dut.standby);
    at_write = StReset;
    for (int c = 0; c < 80; c++) begin
      @(negedge clk);
      if (c == StandbyHold) standby = 1'b0;
      addr  = AddrSel;
      wdata = 8'(s);
      we    = (c == pos);
      if (c == pos) at_write = u_dut.state_q;
      @(posedge clk);
      #1;
      if (c >= pos && u_dut.state_q != StStandby && u_dut.state_q != StWake) break;
    end
    @(negedge clk);
    we = 1'b0;
    in_range = (pos == 0) || at_write == StStandby || at_write == StWake;
    if (!in_range) return;
    if (from_fail) u_model.span = 0.08;
    wait_locked(40.0, ok);
    cycles(200);
    read_reg(AddrStatus, d);
    check(ok && locked && d == 8'h01 && sel == 2'(s) && search_entries == entries + 1 &&
          fail_events == fails && band_ok(int'(band), s) &&
          ratio_error(s) < 0.001 && ratio_error(s) > -0.001, tag,
          $sformatf("written in state %0d: status 0x%02h, sel %0d, searches %0d, lock failures %0d, band %0d",
                    at_write, d, sel, search_entries - entries, fail_events - fails, band));
  endtask

  task automatic case_sel_standby_cycles(input bit from_fail);
    bit ok, in_range;
    int s;
    logic [7:0] d;
    reset_dut();
    monitor_off();
    cold_lock("start", 3, ok);
    if (!ok) return;
    s = 3;
    for (int pos = 0; pos < 80; pos++) begin
      if (from_fail) begin
        // band_fail from a span the bands cannot reach, restored at the write
        u_model.span = 0.005;
        write_reg(AddrSel, 8'(s));
        wait_state(StFail, 120.0, ok);
        read_reg(AddrStatus, d);
        check(ok && d == 8'h02, $sformatf("band_fail_c%0d", pos), $sformatf("status 0x%02h", d));
        cycles(5);
      end
      s = (s == 1) ? 2 : 1;
      sel_pass(pos, s, from_fail, in_range);
      if (!in_range) break;
    end
  endtask

  // TRIM STOP
  // The trim climbs from StartIcp2 towards a best code far above it. Once it probes
  // StartIcp2 + 3 the event comes; after it ICP2 must hold its expected code over more than
  // three trim steps, within the limits, with trim_done clear.
  localparam logic [7:0] StartIcp2 = 8'(ResetIcp2Min + 2'd2);

  int  icp2_changes = 0;
  real t_icp2_last = 0.0;
  real t_icp2_prev = 0.0;

  always @(icp2) begin
    icp2_changes++;
    t_icp2_prev = t_icp2_last;
    t_icp2_last = $realtime;
  end

  task automatic case_trim_stop(input string how);
    bit  ok;
    int  changes, best, probe, expect_code;
    real step;
    logic [7:0] status, value, low, high;
    real t0;
    u_model.trim_curve = 1'b1;
    u_model.sigma_best = int'(StartIcp2) + 10;
    reset_dut();
    setup_write(AddrCtrl, 8'h03, "ctrl");
    setup_write(AddrIcp2, StartIcp2, "icp2");
    setup_write(AddrMonN, 8'd1, "mon_n");
    cold_lock(how, 3, ok);
    if (!ok) return;
    t0 = $realtime;
    while (!(int'(icp2) == int'(StartIcp2) + 3 && u_dut.mon_state_q == 3'd3) &&
           $realtime < t0 + 8000.0e6) @(posedge clk);
    check(int'(icp2) == int'(StartIcp2) + 3, {how, "_probing"},
          $sformatf("icp2 %0d, best %0d at %0.1f us", icp2, u_dut.best_code_q, $realtime / 1.0e6));
    best  = int'(u_dut.best_code_q);
    probe = int'(icp2);
    step  = t_icp2_last - t_icp2_prev;
    cycles(20);
    case (how)
      "trim_stop_enable": begin
        write_reg(AddrCtrl, 8'h02);
        expect_code = best;
      end
      "trim_stop_icp2": begin
        expect_code = int'(StartIcp2) - 1;
        write_reg(AddrIcp2, 8'(expect_code));
      end
      "trim_stop_min": begin
        expect_code = probe + 3;
        write_reg(AddrIcp2Min, 8'(expect_code));
      end
      default: begin
        expect_code = probe - 1;
        write_reg(AddrIcp2Max, 8'(expect_code));
      end
    endcase
    cycles(4);
    changes = icp2_changes;
    // more than three trim steps
    #(3.5 * step);
    read_reg(AddrStatus, status);
    read_reg(AddrIcp2, value);
    read_reg(AddrIcp2Min, low);
    read_reg(AddrIcp2Max, high);
    check(int'(value) == expect_code && icp2_changes == changes, {how, "_icp2"},
          $sformatf("icp2 %0d, expected %0d (best %0d, probe %0d), %0d changes after the event",
                    value, expect_code, best, probe, icp2_changes - changes));
    check(value >= low && value <= high, {how, "_within_limits"},
          $sformatf("icp2 %0d, limits %0d to %0d", value, low, high));
    check(status == 8'h01 && u_dut.mon_state_q == 3'd0, {how, "_no_trim_done"},
          $sformatf("status 0x%02h, monitor state %0d", status, u_dut.mon_state_q));
  endtask

  // REFERENCE STOP
  // Lock, stop the reference for 20 us and return it: locked and the pumps must fall within
  // the watchdog's time and stay low, and the return must relock in its band from one preset.
  int ref_lost_rises = 0;

  always @(posedge u_dut.ref_lost) ref_lost_rises++;

  task automatic case_ref_stop();
    bit  ok, high_seen;
    int  entries, rises_p, fails, held_band;
    real t0;
    logic [7:0] d;
    reset_dut();
    monitor_off();
    setup_write(AddrSel, 8'd1, "sel");
    cold_lock("before_stop", 1, ok);
    if (!ok) return;
    cycles(500);
    held_band = int'(band);
    entries = search_entries;
    rises_p = preset_rises;
    fails   = fail_events;
    check(ref_lost_rises == 0, "no_false_trip", $sformatf("%0d trips before the stop", ref_lost_rises));
    @(posedge clk);
    u_model.ref_run = 1'b0;
    t0 = $realtime;
    #(200.0e3);
    check(!locked && !pump_en && t_unlock > t0 && t_unlock - t0 < 150.0e3, "ref_loss_seen",
          $sformatf("locked %0d pump_en %0d, locked fell %0.0f ns after the last edge", locked,
                    pump_en, (t_unlock - t0) / 1.0e3));
    high_seen = 1'b0;
    for (int k = 0; k < 198; k++) begin
      #(100.0e3);
      if (locked || pump_en) high_seen = 1'b1;
    end
    addr = AddrStatus;
    #1;
    d = rdata;
    check(!high_seen && !d[StatusLocked], "ref_loss_held",
          $sformatf("locked or pumps high %0d during the stop, status 0x%02h", high_seen, d));
    u_model.ref_run = 1'b1;
    wait_locked(20.0, ok);
    cycles(300);
    read_reg(AddrStatus, d);
    check(ok && locked && d == 8'h01 && int'(band) == held_band && search_entries == entries &&
          preset_rises == rises_p + 1 && fail_events == fails + 1, "ref_return_preset",
          $sformatf("status 0x%02h, band %0d, searches %0d, presets %0d, lock failures %0d",
                    d, band, search_entries - entries, preset_rises - rises_p, fail_events - fails));
    check(ratio_error(1) < 0.001 && ratio_error(1) > -0.001, "ref_return_frequency",
          $sformatf("fb off by %0.4f %%", ratio_error(1) * 100.0));
  endtask

  // The reference stopped in the middle of a band search's count: the count would take in
  // 20 us of fb edges, so the search must start again from its preset on the return.
  task automatic case_ref_stop_search();
    bit ok;
    int entries, fails;
    reset_dut();
    monitor_off();
    wait_state(StSearch, 2.0, ok);
    cycles(150);
    check(ok && u_dut.counting_q, "counting", $sformatf("state %0d, counting %0d", u_dut.state_q,
          u_dut.counting_q));
    entries = search_entries;
    fails   = fail_events;
    @(posedge clk);
    u_model.ref_run = 1'b0;
    #(20.0e6);
    check(ref_lost_rises == 1 && !pump_en && !locked, "ref_loss_seen",
          $sformatf("%0d watchdog trips", ref_lost_rises));
    u_model.ref_run = 1'b1;
    cold_lock("after_return", 3, ok);
    check(search_entries == entries + 1 && fail_events == fails, "search_restarted",
          $sformatf("searches %0d, lock failures %0d", search_entries - entries, fail_events - fails));
  endtask

  // LOCK RULES
  // fb comes from a free source 20 ps after each reference edge, inside the detector's window,
  // so no miss comes but the forced ones and every 256-cycle count is exactly 256.
  task automatic free_fb_lock(output bit ok);
    int seen;
    reset_dut();
    monitor_off();
    cold_lock("before_free", 3, ok);
    if (!ok) return;
    u_model.fb_free_period = 4000.0;
    u_model.fb_free_phase  = 20.0;
    u_model.fb_free        = 1'b1;
    // The switch puts a second fb edge just after the loop's last one, which leaves the PFD a
    // cycle slipped with dn on; its state is cleared once, between a free fb edge and the next
    // reference edge.
    cycles(2);
    #(3000.0);
    u_model.dn_on = 1'b0;
    u_model.up_on = 1'b0;
    cycles(600);
    seen = misses;
    cycles(300);
    ok = locked && misses == seen && u_dut.lock_arm;
    check(ok, "free_fb_quiet", $sformatf("locked %0d, %0d misses, armed %0d", locked, misses - seen,
          u_dut.lock_arm));
  endtask

  // One forced miss on each listed cycle, counted from the next falling reference edge.
  task automatic force_misses(input int at[$]);
    int last;
    last = 0;
    foreach (at[i]) if (at[i] > last) last = at[i];
    for (int c = 0; c <= last; c++) begin
      @(negedge clk);
      miss_force = 1'b0;
      foreach (at[i]) if (at[i] == c) miss_force = 1'b1;
    end
    @(negedge clk);
    miss_force = 1'b0;
  endtask

  task automatic case_lock_rule();
    bit ok;
    int rises, k;
    free_fb_lock(ok);
    if (!ok) return;
    // a loss, then an acquisition with a forced miss every 64 cycles: 63 clear cycles
    force_misses('{0, 1, 2, 3});
    rises = lock_rises;
    for (k = 0; k < 1200; k++) begin
      @(negedge clk);
      miss_force = (k % 64 == 59);
    end
    check(!locked && lock_rises == rises, "clear_63_no_lock",
          $sformatf("locked %0d, %0d declarations", locked, lock_rises - rises));
    // every 65 cycles: 64 clear cycles
    for (k = 0; k < 400 && !locked; k++) begin
      @(negedge clk);
      miss_force = (k % 65 == 0);
    end
    @(negedge clk);
    miss_force = 1'b0;
    check(locked && lock_rises == rises + 1 && k > 64 && k <= 70, "clear_64_locks",
          $sformatf("locked %0d, %0d cycles after the first forced miss", locked, k));
  endtask

  task automatic miss_pattern(input int at[$], input bit lose, input string tag);
    int falls, fails;
    bit ok;
    falls = lock_falls;
    fails = fail_events;
    force_misses(at);
    cycles(40);
    if (lose) begin
      check(lock_falls == falls + 1 && fail_events == fails + 1, tag,
            $sformatf("%0d losses, %0d lock failures", lock_falls - falls, fail_events - fails));
      wait_locked(5.0, ok);
      cycles(300);
    end else begin
      cycles(100);
      check(locked && lock_falls == falls && fail_events == fails, tag,
            $sformatf("%0d losses, %0d lock failures", lock_falls - falls, fail_events - fails));
    end
  endtask

  task automatic case_miss_rule();
    bit ok;
    free_fb_lock(ok);
    if (!ok) return;
    miss_pattern('{0, 7, 15}, 1'b0, "three_in_16_kept");
    miss_pattern('{0, 5, 10, 16}, 1'b0, "four_in_17_kept");
    miss_pattern('{0, 5, 10, 15}, 1'b1, "four_in_16_lost");
    check(u_dut.lock_arm, "rearmed", "");
    miss_pattern('{0, 1, 2}, 1'b0, "three_in_a_row_kept");
  endtask

  // Extra fb edges between the free ones, or free ones swallowed, one a cycle early in a
  // 256-cycle window of the lock detector.
  task automatic count_shift(input int n, input bit lose, input string tag);
    int falls, fails;
    bit ok;
    falls = lock_falls;
    fails = fail_events;
    while (u_dut.u_lock.window_q != 9'd20) @(posedge clk);
    for (int i = 0; i < (n < 0 ? -n : n); i++) begin
      @(posedge clk);
      if (n > 0) begin
        #(2600.0);
        fb_extra = 1'b1;
        #(500.0);
        fb_extra = 1'b0;
      end else begin
        #(3500.0);
        fb_swallow = 1'b1;
        @(posedge clk);
        #(2500.0);
        fb_swallow = 1'b0;
      end
    end
    cycles(300);
    if (lose) begin
      check(lock_falls == falls + 1 && fail_events == fails + 1, tag,
            $sformatf("%0d losses, %0d lock failures", lock_falls - falls, fail_events - fails));
      wait_locked(5.0, ok);
      cycles(300);
    end else begin
      check(locked && lock_falls == falls && fail_events == fails, tag,
            $sformatf("%0d losses, %0d lock failures", lock_falls - falls, fail_events - fails));
    end
  endtask

  task automatic case_count_window();
    bit ok;
    free_fb_lock(ok);
    if (!ok) return;
    count_shift(5, 1'b0, "count_261_kept");
    count_shift(-5, 1'b0, "count_251_kept");
    count_shift(6, 1'b1, "count_262_lost");
    check(u_dut.lock_arm, "rearmed", "");
    count_shift(-6, 1'b1, "count_250_lost");
  endtask

  // CLOCK CROSSING
  // fb runs free of the loop; the logic's count must follow the edges seen here within one
  // count at every reference edge, at 1.2 GHz and with fb edges on and beside the ref edges.
  int fb_seen = 0;

  always @(posedge fb_clk) fb_seen++;

  task automatic crossing_run(input real period_ps, input real phase_ps, input string tag);
    int history[3];
    int offset, lowest, highest, first;
    real expected;
    // The free edges restart from this run's own grid; an index kept from the last period put
    // the next edge hundreds of microseconds away once the period grew.
    u_model.free_index     = -1.0;
    u_model.fb_free_period = period_ps;
    u_model.fb_free_phase  = phase_ps;
    u_model.fb_free        = 1'b1;
    cycles(20);
    lowest  = 1 << 30;
    highest = -(1 << 30);
    first   = fb_seen;
    for (int k = 0; k < 3000; k++) begin
      @(posedge clk);
      #(1.0);
      history[2] = history[1];
      history[1] = history[0];
      history[0] = fb_seen;
      if (k >= 3) begin
        // count two reference edges behind, modulo the counter's range
        offset = int'(CountWidth'(u_dut.fb_count - CountWidth'(history[2])));
        if (offset < lowest) lowest = offset;
        if (offset > highest) highest = offset;
      end
    end
    check(highest - lowest <= 1, tag, $sformatf("count minus edges spans %0d to %0d over 3000 cycles",
          lowest, highest));
    expected = 3000.0 * 4000.0 / period_ps;
    check((real'(fb_seen - first) > expected - 2.0) && (real'(fb_seen - first) < expected + 2.0),
          {tag, "_edges"}, $sformatf("%0d fb edges over 3000 cycles, %0.1f expected", fb_seen - first,
          expected));
  endtask

  task automatic case_crossing();
    bit ok;
    reset_dut();
    monitor_off();
    wait_state(StSearch, 2.0, ok);
    crossing_run(4000.0, 0.0, "coincident");
    crossing_run(4000.0, 1.0, "fb_1ps_late");
    crossing_run(4000.0, -1.0, "fb_1ps_early");
    crossing_run(4000.1, 0.0, "slow_sweep");
    crossing_run(833.3, 0.0, "fast_1p2ghz");
    // fb near twice the reference period and slower, as in a search from the preset at ss
    crossing_run(7896.0, 0.0, "slow_7p9ns");
    crossing_run(16300.0, 0.0, "slow_16p3ns");
    check(gray_errors == 0, "gray_one_bit", $sformatf("%0d multi-bit changes", gray_errors));
    check(ref_lost_rises == 0, "no_false_ref_loss",
          $sformatf("%0d watchdog trips with fb from 61 MHz to 1.2 GHz", ref_lost_rises));
    u_model.fb_free = 1'b0;
  endtask

  // CASE SELECTION
  initial begin
    int seed;
    if (!$value$plusargs("case=%s", case_name)) case_name = "cold_sel3";
    if ($value$plusargs("seed=%d", seed)) u_model.seed = seed;
    trace = $test$plusargs("trace");
    u_model.wake_phase = 0.5;
    #(100.0);
    // The trim study is a run mode for model/trim.py, not a case of the logic bench.
    if ($test$plusargs("trim_study")) begin
      case_name = "trim_study";
      case_trim_study();
    end else begin
      case (case_name)
        "cold_sel0":       case_cold(0);
        "cold_sel1":       case_cold(1);
        "cold_sel2":       case_cold(2);
        "cold_sel3":       case_cold(3);
        "band_gap":        case_gap();
        "supply_step_ss":  case_supply_step();
        "sel_write":       case_sel_write();
        "fb_lead_200ps":   case_lead(200.0, "lead");
        "fb_lag_200ps":    case_lead(-200.0, "lag");
        "wake_20us":       case_wake();
        "wake_dead_ring":  case_dead_wake();
        "standby_search":  case_standby_search();
        "wake_phases":     case_wake_phases();
        "wake_band_drift": case_wake_drift();
        "sel_in_standby":  case_sel_in_standby();
        "fine_dac_end":    case_fine_end();
        "cal_no_edge":     case_cal_fail();
        "trim_down":       case_trim(int'(ResetIcp2) - 4, int'(ResetIcp2) - 4, 3, "trim_down");
        "trim_up":         case_trim(int'(ResetIcp2) + 5, int'(ResetIcp2) + 5, 3, "trim_up");
        "trim_limit":      case_trim(int'(ResetIcp2Min) - 7, int'(ResetIcp2Min), 3, "trim_limit");
        "hits_core_wiring": case_trim(int'(ResetIcp2) - 4, int'(ResetIcp2) - 4, 0, "core_wiring");
        "reset_phases":    case_reset_phases();
        "bad_writes":      case_bad_writes();
        "crossing":        case_crossing();
        "trim_table":      case_trim_table();
        "sel_standby_cycles": case_sel_standby_cycles(1'b0);
        "sel_fail_cycles": case_sel_standby_cycles(1'b1);
        "trim_stop_enable": case_trim_stop("trim_stop_enable");
        "trim_stop_icp2":  case_trim_stop("trim_stop_icp2");
        "trim_stop_min":   case_trim_stop("trim_stop_min");
        "trim_stop_max":   case_trim_stop("trim_stop_max");
        "ref_stop_20us":   case_ref_stop();
        "ref_stop_search": case_ref_stop_search();
        "lock_rule_64":    case_lock_rule();
        "miss_rule_4_in_16": case_miss_rule();
        "count_window":    case_count_window();
        default:           check(1'b0, "known_case", case_name);
      endcase
    end
    finish_case();
  end

  // WATCHDOG
  initial begin
    real limit_us;
    if (!$value$plusargs("limit_us=%f", limit_us)) limit_us = 4000.0;
    #(limit_us * 1.0e6);
    check(1'b0, "watchdog", $sformatf("case still running at %0.0f us", limit_us));
    finish_case();
  end

endmodule
