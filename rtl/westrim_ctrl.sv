// Control logic of the westrim PLL: sequencer, band search, lock, registers, monitor and trim.
module westrim_ctrl
  import westrim_pkg::*;
(
  input  logic        clk_i,         // ref_clk
  input  logic        rst_ni,
  input  logic        standby_i,

  // REGISTER PORT
  input  logic [4:0]  reg_addr_i,
  input  logic [7:0]  reg_wdata_i,
  input  logic        reg_we_i,
  output logic [7:0]  reg_rdata_o,
  output logic        locked_o,

  // TO THE ANALOG CORE
  output logic [2:0]  band_o,
  output logic [1:0]  sel_o,
  output logic [5:0]  icp1_o,
  output logic [5:0]  icp2_o,
  output logic        run_o,
  output logic        pump_en_o,
  output logic        hold_en_o,
  output logic        preset_o,
  output logic        div_rst_o,
  output logic        pfd_rst_o,
  output logic [6:0]  coarse_o,
  output logic [6:0]  fine_top_o,
  output logic [6:0]  fine_bot_o,

  // FROM THE ANALOG CORE
  input  logic        fb_clk_i,
  input  logic        early_i,
  input  logic        late_i,
  input  logic        hit_top_i,
  input  logic        hit_bot_i
);

  // RESET SYNCHRONISER
  logic [1:0] rst_sync_q;
  logic       rst_n;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rst_sync_q <= 2'b00;
    end else begin
      rst_sync_q <= {rst_sync_q[0], 1'b1};
    end
  end

  assign rst_n = rst_sync_q[1];

  // STANDBY SYNCHRONISER
  logic standby;

  westrim_sync u_standby_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_n),
    .d_i    (standby_i),
    .q_o    (standby)
  );

  // REGISTERS
  logic        trim_en, monitor_en, sel_write, icp2_write;
  logic [5:0]  icp2, icp2_min, icp2_max;
  logic [4:0]  mon_n;
  logic [7:0]  mon_m, mon_k;
  logic        trim_we;
  logic [5:0]  trim_code;
  logic        locked_q, band_fail_q, monitor_fail_q, trim_done_q;
  logic [15:0] estimate_q;
  seq_state_e  state_q, state_d;
  logic        hold_band_q, hold_band_d;
  logic [2:0]  band_q, band_d;
  logic        searching;

  assign searching = (state_q == StPreset || state_q == StSearch) && !hold_band_q;

  westrim_regs u_regs (
    .clk_i          (clk_i),
    .rst_ni         (rst_n),
    .addr_i         (reg_addr_i),
    .wdata_i        (reg_wdata_i),
    .we_i           (reg_we_i),
    .rdata_o        (reg_rdata_o),
    .trim_en_o      (trim_en),
    .monitor_en_o   (monitor_en),
    .sel_o          (sel_o),
    .sel_write_o    (sel_write),
    .icp2_write_o   (icp2_write),
    .icp1_o         (icp1_o),
    .icp2_o         (icp2),
    .icp2_min_o     (icp2_min),
    .icp2_max_o     (icp2_max),
    .mon_n_o        (mon_n),
    .mon_m_o        (mon_m),
    .mon_k_o        (mon_k),
    .trim_we_i      (trim_we),
    .trim_code_i    (trim_code),
    .locked_i       (locked_o),
    .band_fail_i    (band_fail_q),
    .monitor_fail_i (monitor_fail_q),
    .trim_done_i    (trim_done_q),
    .searching_i    (searching),
    .band_i         (band_q),
    .estimate_i     (estimate_q),
    .state_i        (state_q)
  );

  assign icp2_o = icp2;

  // FEEDBACK EDGE COUNT
  logic [CountWidth-1:0] fb_count;
  logic                  run_q;

  westrim_fb_count #(.Width(CountWidth)) u_fb_count (
    .clk_i    (clk_i),
    .rst_ni   (rst_n),
    .fb_clk_i (fb_clk_i),
    .en_i     (run_q),
    .count_o  (fb_count)
  );

  // LOCK DETECTION
  logic lock_clear, lock_arm, lock_seen, lock_loss;

  westrim_lock u_lock (
    .clk_i      (clk_i),
    .rst_ni     (rst_n),
    .clear_i    (lock_clear),
    .arm_i      (lock_arm),
    .early_i    (early_i),
    .late_i     (late_i),
    .fb_count_i (fb_count),
    .locked_o   (lock_seen),
    .loss_o     (lock_loss)
  );

  // REFERENCE WATCHDOG
  // ref_lost comes from the fb domain and gates locked and the pumps at once, since no
  // reference edge may come to act on it; ref_return hands the reference's return to the
  // sequencer.
  logic ref_lost, ref_return;

  westrim_ref_watch u_ref_watch (
    .clk_i    (clk_i),
    .rst_ni   (rst_n),
    .fb_clk_i (fb_clk_i),
    .lost_o   (ref_lost),
    .return_o (ref_return)
  );

  // SEQUENCER STATE

  logic [11:0]           timer_q, timer_d;
  logic [1:0]            step_q, step_d;
  logic                  counting_q, counting_d;
  logic [CountWidth-1:0] start_count_q, start_count_d;
  logic [2:0]            best_band_q, best_band_d;
  logic [CountWidth-1:0] best_error_q, best_error_d;
  logic [1:0]            fail_count_q, fail_count_d;
  logic                  band_fail_d;
  logic                  tracking_q, tracking_d;
  logic                  declared_q, declared_d;
  logic                  wake_q, wake_d;
  logic [7:0]            mask_q, mask_d;
  logic [11:0]           acquire_q, acquire_d;
  logic [6:0]            dead_q, dead_d;
  logic [CountWidth-1:0] last_count_q;
  logic                  resume_fail_q, resume_fail_d;
  logic                  search_req_q, search_req_d, search_req;
  logic                  trim_pending_q, trim_pending_d;
  logic                  trim_finish;

  // WINDOW COUNT AND ITS ERROR
  logic [CountWidth-1:0] window_count, window_error;
  logic                  window_fast;

  assign window_count = fb_count - start_count_q;
  assign window_fast  = (window_count > CountWidth'(CountTarget));
  assign window_error = window_fast ? window_count - CountWidth'(CountTarget)
                                    : CountWidth'(CountTarget) - window_count;

  // FAILURE EVENTS
  logic dead_ring, acquire_timeout, lock_fail, lock_enter;

  assign dead_ring       = (dead_q == 7'(DeadCycles));
  assign acquire_timeout = !declared_q && (acquire_q == 12'(AcquireCycles));
  assign lock_fail       = (state_q == StLock) &&
                           (dead_ring || acquire_timeout || lock_loss || ref_return);
  assign lock_arm        = tracking_q && (mask_q == '0) && (state_q == StLock);

  // SEARCH REQUEST
  // Set by every accepted SEL write and cleared when a full search starts, so that a write
  // in any cycle of standby, wake or band_fail is never lost.
  assign search_req = search_req_q || sel_write;

  // NEXT STATE
  always_comb begin
    state_d        = state_q;
    timer_d        = timer_q + 1'b1;
    step_d         = step_q;
    counting_d     = counting_q;
    start_count_d  = start_count_q;
    best_band_d    = best_band_q;
    best_error_d   = best_error_q;
    band_d         = band_q;
    hold_band_d    = hold_band_q;
    fail_count_d   = fail_count_q;
    band_fail_d    = band_fail_q;
    tracking_d     = tracking_q;
    declared_d     = declared_q && (state_q == StLock);
    wake_d         = wake_q;
    mask_d         = (mask_q != '0) ? mask_q - 1'b1 : mask_q;
    acquire_d      = acquire_q;
    dead_d         = dead_q;
    resume_fail_d  = resume_fail_q;
    search_req_d   = search_req;
    trim_pending_d = trim_pending_q;
    lock_enter     = 1'b0;

    unique case (state_q)
      StReset: begin
        state_d     = StPreset;
        timer_d     = '0;
        hold_band_d = 1'b0;
        band_d      = 3'b100;
      end

      StPreset: begin
        if (timer_q == 12'(PresetCycles - 1)) begin
          timer_d = '0;
          if (hold_band_q) begin
            state_d = StAlign;
          end else begin
            state_d    = StSearch;
            step_d     = '0;
            counting_d = 1'b0;
          end
        end
      end

      // Three SAR steps from band 4, then the other band of the final pair. A higher band
      // adds capacitance, so a count above target keeps the bit under trial.
      StSearch: begin
        if (!counting_q) begin
          if (timer_q == 12'(SettleCycles - 1)) begin
            timer_d       = '0;
            counting_d    = 1'b1;
            start_count_d = fb_count;
          end
        end else if (timer_q == 12'(CountCycles - 1)) begin
          timer_d    = '0;
          counting_d = 1'b0;
          step_d     = step_q + 1'b1;
          unique case (step_q)
            2'd0, 2'd1: begin
              band_d = (window_fast ? band_q : band_q & ~(3'b100 >> step_q)) | (3'b010 >> step_q);
            end
            2'd2: begin
              best_band_d  = band_q;
              best_error_d = window_error;
              if (window_fast) begin
                band_d = (band_q == 3'd7) ? 3'd6 : band_q + 1'b1;
              end else begin
                band_d = band_q - 1'b1;
              end
            end
            default: begin
              if (window_error >= best_error_q) begin
                band_d = best_band_q;
              end
              state_d = StAlign;
            end
          endcase
        end
      end

      StAlign: begin
        if (timer_q == 12'd2) begin
          state_d    = StLock;
          timer_d    = '0;
          lock_enter = 1'b1;
          mask_d     = wake_q ? 8'(MaskCycles) : '0;
          acquire_d  = '0;
          dead_d     = '0;
        end
      end

      StLock: begin
        acquire_d = (declared_q || acquire_q == 12'(AcquireCycles)) ? acquire_q : acquire_q + 1'b1;
        dead_d    = (fb_count != last_count_q) ? '0 :
                    (dead_q == 7'(DeadCycles)) ? dead_q : dead_q + 1'b1;

        if (lock_seen) begin
          fail_count_d = '0;
          tracking_d   = 1'b1;
          declared_d   = 1'b1;
          wake_d       = 1'b0;
        end

        // Failure order: in place with the pumps running after a loss of lock, or from a
        // preset in the held band otherwise; then a full search; then band_fail.
        if (lock_fail) begin
          tracking_d   = 1'b0;
          declared_d   = 1'b0;
          wake_d       = 1'b0;
          fail_count_d = fail_count_q + 1'b1;
          acquire_d    = '0;
          dead_d       = '0;
          if (fail_count_q == 2'd0 && lock_loss && !dead_ring && !ref_return) begin
            lock_enter = 1'b1;
          end else if (fail_count_q == 2'd0) begin
            state_d     = StPreset;
            timer_d     = '0;
            hold_band_d = 1'b1;
          end else if (fail_count_q == 2'd1) begin
            state_d     = StPreset;
            timer_d     = '0;
            hold_band_d = 1'b0;
            band_d      = 3'b100;
          end else begin
            state_d     = StFail;
            band_fail_d = 1'b1;
          end
        end
      end

      StStandby: begin
        timer_d = '0;
        if (!standby) begin
          state_d = StWake;
        end
      end

      StWake: begin
        if (timer_q == 12'(WakeCycles - 1)) begin
          timer_d = '0;
          if (search_req) begin
            state_d     = StPreset;
            hold_band_d = 1'b0;
            band_d      = 3'b100;
          end else if (resume_fail_q) begin
            state_d = StFail;
          end else begin
            state_d = StAlign;
            wake_d  = 1'b1;
          end
        end
      end

      StFail: begin
        timer_d = '0;
        if (search_req) begin
          state_d     = StPreset;
          hold_band_d = 1'b0;
          band_d      = 3'b100;
        end
      end

      default: state_d = StReset;
    endcase

    // REFERENCE RETURN OUTSIDE LOCK
    // A step cut by a stopped reference starts again from its preset: a search from band 4,
    // an alignment in its band.
    if (ref_return && (state_q == StPreset || state_q == StSearch || state_q == StAlign)) begin
      state_d    = StPreset;
      timer_d    = '0;
      counting_d = 1'b0;
      if (state_q == StAlign) begin
        hold_band_d = 1'b1;
      end else if (!hold_band_q) begin
        band_d = 3'b100;
      end
    end

    // SEL WRITE
    // A new ratio always runs a full search, at once or at wake.
    if (sel_write) begin
      fail_count_d   = '0;
      band_fail_d    = 1'b0;
      tracking_d     = 1'b0;
      declared_d     = 1'b0;
      wake_d         = 1'b0;
      trim_pending_d = 1'b1;
      if (state_q != StStandby && state_q != StWake) begin
        state_d     = StPreset;
        timer_d     = '0;
        hold_band_d = 1'b0;
        band_d      = 3'b100;
        lock_enter  = 1'b0;
      end
    end

    // STANDBY
    // A search cut by standby starts again at wake, the fail state returns unless a search
    // is requested, and every other state resumes in its band.
    if (standby && state_q != StStandby && state_q != StReset) begin
      state_d    = StStandby;
      timer_d    = '0;
      lock_enter = 1'b0;
      if ((state_q == StPreset || state_q == StSearch) && !hold_band_q) begin
        search_req_d = 1'b1;
      end
      if (state_q != StWake) begin
        resume_fail_d = (state_q == StFail);
      end
    end

    // A full search starting takes the request.
    if (state_d == StPreset && !hold_band_d) begin
      search_req_d = 1'b0;
    end

    if (state_d != StLock) begin
      declared_d = 1'b0;
    end
  end

  assign lock_clear = lock_enter || (state_q != StLock);
  assign locked_q   = declared_q;

  // SEQUENCER REGISTERS
  always_ff @(posedge clk_i or negedge rst_n) begin
    if (!rst_n) begin
      state_q        <= StReset;
      timer_q        <= '0;
      step_q         <= '0;
      counting_q     <= 1'b0;
      start_count_q  <= '0;
      best_band_q    <= '0;
      best_error_q   <= '0;
      band_q         <= 3'b100;
      hold_band_q    <= 1'b0;
      fail_count_q   <= '0;
      band_fail_q    <= 1'b0;
      tracking_q     <= 1'b0;
      declared_q     <= 1'b0;
      wake_q         <= 1'b0;
      mask_q         <= '0;
      acquire_q      <= '0;
      dead_q         <= '0;
      last_count_q   <= '0;
      resume_fail_q  <= 1'b0;
      search_req_q   <= 1'b0;
      trim_pending_q <= 1'b1;
    end else begin
      state_q        <= state_d;
      timer_q        <= timer_d;
      step_q         <= step_d;
      counting_q     <= counting_d;
      start_count_q  <= start_count_d;
      best_band_q    <= best_band_d;
      best_error_q   <= best_error_d;
      band_q         <= band_d;
      hold_band_q    <= hold_band_d;
      fail_count_q   <= fail_count_d;
      band_fail_q    <= band_fail_d;
      tracking_q     <= tracking_d;
      declared_q     <= declared_d;
      wake_q         <= wake_d;
      mask_q         <= mask_d;
      acquire_q      <= acquire_d;
      dead_q         <= dead_d;
      last_count_q   <= fb_count;
      resume_fail_q  <= resume_fail_d;
      search_req_q   <= search_req_d;
      trim_pending_q <= trim_pending_d & ~trim_finish;
    end
  end

  // ANALOG CONTROLS
  // Registered from the next state, so each control changes once, just after a reference edge.
  logic pump_en_d, hold_en_d, preset_d, div_rst_d, pfd_rst_d, run_d;
  logic pump_en_q, hold_en_q, preset_q, div_rst_q, pfd_rst_q;

  always_comb begin
    run_d     = 1'b1;
    hold_en_d = 1'b1;
    preset_d  = 1'b0;
    pump_en_d = 1'b0;
    div_rst_d = 1'b1;
    pfd_rst_d = 1'b1;
    unique case (state_d)
      StReset: run_d = 1'b0;
      StPreset, StSearch: begin
        preset_d  = 1'b1;
        div_rst_d = 1'b0;
      end
      StAlign: begin
        div_rst_d = (timer_d < 12'd2);
        pfd_rst_d = (timer_d < 12'd2);
      end
      StLock: begin
        pump_en_d = 1'b1;
        div_rst_d = 1'b0;
        pfd_rst_d = 1'b0;
      end
      StStandby: begin
        run_d     = 1'b0;
        hold_en_d = 1'b0;
      end
      StFail: preset_d = 1'b1;
      default: ;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_n) begin
    if (!rst_n) begin
      run_q     <= 1'b0;
      hold_en_q <= 1'b1;
      preset_q  <= 1'b0;
      pump_en_q <= 1'b0;
      div_rst_q <= 1'b1;
      pfd_rst_q <= 1'b1;
    end else begin
      run_q     <= run_d;
      hold_en_q <= hold_en_d;
      preset_q  <= preset_d;
      pump_en_q <= pump_en_d;
      div_rst_q <= div_rst_d;
      pfd_rst_q <= pfd_rst_d;
    end
  end

  assign run_o     = run_q;
  assign hold_en_o = hold_en_q;
  assign preset_o  = preset_q;
  assign pump_en_o = pump_en_q && !ref_lost;
  assign div_rst_o = div_rst_q;
  assign pfd_rst_o = pfd_rst_q;
  assign band_o    = band_q;
  assign locked_o  = locked_q && !ref_lost;

  // MONITOR AND TRIM
  typedef enum logic [2:0] {
    MonIdle    = 3'd0,
    MonCal     = 3'd1,
    MonStep    = 3'd2,
    MonSettle  = 3'd3,
    MonMeasure = 3'd4
  } mon_state_e;

  mon_state_e  mon_state_q, mon_state_d;
  logic        mon_en_q, mon_en_d;
  logic        mon_start, mon_cal;
  logic        mon_done, mon_fail;
  logic [15:0] mon_estimate;
  logic [8:0]  mon_timer_q, mon_timer_d;
  logic [5:0]  best_code_q, best_code_d;
  logic [5:0]  probe_code_q, probe_code_d;
  logic [3:0]  misses_q, misses_d;
  logic [15:0] best_estimate_q, best_estimate_d;
  logic        up_q, up_d;
  logic        turned_q, turned_d;
  logic        improved_q, improved_d;
  logic        monitor_fail_d, trim_done_d;
  logic [15:0] estimate_d;
  logic [5:0]  candidate;
  logic        candidate_ok;
  logic        mon_allowed;
  logic        trim_cancel_q, trim_cancel_d;
  logic        trim_stop;

  assign mon_allowed  = (state_q == StLock) && locked_q && monitor_en && trim_pending_q && !standby;
  assign candidate    = up_q ? probe_code_q + 1'b1 : probe_code_q - 1'b1;
  assign candidate_ok = up_q ? (probe_code_q < icp2_max) : (probe_code_q > icp2_min);

  // A trim in progress stops when trim enable falls or ICP2 or a limit is written.
  assign trim_stop    = (mon_state_q == MonStep || mon_state_q == MonSettle ||
                         mon_state_q == MonMeasure) && (!trim_en || icp2_write);

  // The trim steps icp2 one code at a time from the last code measured. A code that beats
  // the best estimate becomes the best; TrimPatience codes in a row that do not, or a limit,
  // return to the best code, and the trim turns once if the first direction gave nothing.
  // It ends when both directions have run out so, or at ICP2_MIN or ICP2_MAX.
  always_comb begin
    mon_state_d     = mon_state_q;
    mon_en_d        = mon_allowed;
    mon_timer_d     = mon_timer_q + 1'b1;
    mon_start       = 1'b0;
    mon_cal         = 1'b0;
    best_code_d     = best_code_q;
    probe_code_d    = probe_code_q;
    misses_d        = misses_q;
    best_estimate_d = best_estimate_q;
    up_d            = up_q;
    turned_d        = turned_q;
    improved_d      = improved_q;
    monitor_fail_d  = monitor_fail_q;
    trim_done_d     = trim_done_q;
    estimate_d      = estimate_q;
    trim_finish     = 1'b0;
    trim_we         = 1'b0;
    trim_code       = best_code_q;
    trim_cancel_d   = trim_cancel_q || icp2_write;

    unique case (mon_state_q)
      MonIdle: begin
        trim_cancel_d = 1'b0;
        if (mon_allowed && mon_en_q) begin
          mon_state_d    = MonCal;
          mon_start      = 1'b1;
          mon_cal        = 1'b1;
          monitor_fail_d = 1'b0;
          trim_done_d    = 1'b0;
        end
      end

      MonCal: begin
        if (mon_done) begin
          if (mon_fail) begin
            monitor_fail_d = 1'b1;
            trim_finish    = 1'b1;
            mon_state_d    = MonIdle;
          end else begin
            estimate_d      = mon_estimate;
            best_estimate_d = mon_estimate;
            best_code_d     = icp2;
            probe_code_d    = icp2;
            misses_d        = '0;
            up_d            = 1'b1;
            turned_d        = 1'b0;
            improved_d      = 1'b0;
            // ICP2 or a limit written during calibration leaves no trim to run
            if (trim_en && !trim_cancel_q && !icp2_write) begin
              mon_state_d = MonStep;
            end else begin
              trim_finish = 1'b1;
              mon_state_d = MonIdle;
            end
          end
        end
      end

      MonStep: begin
        if (candidate_ok) begin
          trim_we      = 1'b1;
          trim_code    = candidate;
          probe_code_d = candidate;
          mon_timer_d  = '0;
          mon_state_d  = MonSettle;
        end else if (!improved_q && !turned_q) begin
          up_d         = !up_q;
          turned_d     = 1'b1;
          probe_code_d = best_code_q;
          misses_d     = '0;
        end else begin
          // a limit reached past the best code leaves icp2 there, so the best is written back
          trim_we     = 1'b1;
          trim_done_d = 1'b1;
          trim_finish = 1'b1;
          mon_state_d = MonIdle;
        end
      end

      MonSettle: begin
        if (mon_timer_q == 9'(TrimSettle - 1)) begin
          mon_start   = 1'b1;
          mon_state_d = MonMeasure;
        end
      end

      MonMeasure: begin
        if (mon_done) begin
          if (mon_fail) begin
            monitor_fail_d = 1'b1;
            trim_we        = 1'b1;
            trim_finish    = 1'b1;
            mon_state_d    = MonIdle;
          end else if (mon_estimate < best_estimate_q) begin
            best_code_d     = icp2;
            best_estimate_d = mon_estimate;
            estimate_d      = mon_estimate;
            improved_d      = 1'b1;
            misses_d        = '0;
            mon_state_d     = MonStep;
          end else if (32'(misses_q) + 1 < TrimPatience) begin
            misses_d    = misses_q + 1'b1;
            mon_state_d = MonStep;
          end else begin
            trim_we  = 1'b1;
            misses_d = '0;
            if (!improved_q && !turned_q) begin
              up_d         = !up_q;
              turned_d     = 1'b1;
              probe_code_d = best_code_q;
              mon_state_d  = MonStep;
            end else begin
              trim_done_d = 1'b1;
              trim_finish = 1'b1;
              mon_state_d = MonIdle;
            end
          end
        end
      end

      default: mon_state_d = MonIdle;
    endcase

    // TRIM STOP
    // Trim enable falling returns ICP2 to the best code; ICP2 or a limit written leaves ICP2
    // as written. Either ends the pending trim without trim_done, so the monitor waits for
    // the next SEL write.
    if (mon_allowed && trim_stop) begin
      mon_state_d = MonIdle;
      mon_start   = 1'b0;
      trim_finish = 1'b1;
      trim_done_d = trim_done_q;
      trim_we     = 1'b1;
      trim_code   = best_code_q;
    end

    // ABORT
    // A loss of lock, standby or a cleared monitor enable stops the monitor and keeps the best code.
    if (!mon_allowed && mon_state_q != MonIdle) begin
      mon_state_d = MonIdle;
      mon_start   = 1'b0;
      trim_finish = 1'b0;
      if (mon_state_q != MonCal) begin
        trim_we   = 1'b1;
        trim_code = best_code_q;
      end
    end

    // A register write of ICP2 or a limit wins over the trim's own write in the same cycle.
    if (icp2_write) begin
      trim_we = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_n) begin
    if (!rst_n) begin
      mon_state_q     <= MonIdle;
      mon_en_q        <= 1'b0;
      trim_cancel_q   <= 1'b0;
      mon_timer_q     <= '0;
      best_code_q     <= '0;
      probe_code_q    <= '0;
      misses_q        <= '0;
      best_estimate_q <= '0;
      up_q            <= 1'b1;
      turned_q        <= 1'b0;
      improved_q      <= 1'b0;
      monitor_fail_q  <= 1'b0;
      trim_done_q     <= 1'b0;
      estimate_q      <= '0;
    end else begin
      mon_state_q     <= mon_state_d;
      mon_en_q        <= mon_en_d;
      trim_cancel_q   <= trim_cancel_d;
      mon_timer_q     <= mon_timer_d;
      best_code_q     <= best_code_d;
      probe_code_q    <= probe_code_d;
      misses_q        <= misses_d;
      best_estimate_q <= best_estimate_d;
      up_q            <= up_d;
      turned_q        <= turned_d;
      improved_q      <= improved_d;
      monitor_fail_q  <= monitor_fail_d;
      trim_done_q     <= trim_done_d;
      estimate_q      <= estimate_d;
    end
  end

  // MONITOR
  logic [14:0] cnt_n;
  logic [13:0] cnt_m, cnt_k;
  logic [12:0] m_scaled, k_scaled;
  logic [4:0]  div_n;

  assign m_scaled = mon_m * mon_n;
  assign k_scaled = mon_k * mon_n;
  assign cnt_n    = {mon_n, 10'd0};
  assign cnt_m    = 14'(m_scaled >> 2);
  assign cnt_k    = 14'(k_scaled >> 2);
  assign div_n    = 5'd10 + {2'd0, sel_o, 1'b0};

  // edge_cmp's q is 1 when clk_out was high at the delayed reference edge, and the engine
  // counts a hit when the delayed edge leads the output's rising edge, so the hits are
  // inverted on the way in.
  logic hit_top, hit_bot;

  assign hit_top = ~hit_top_i;
  assign hit_bot = ~hit_bot_i;

  westrim_monitor u_monitor (
    .clk_i      (clk_i),
    .rst_ni     (rst_n),
    .en_i       (mon_en_q),
    .start_i    (mon_start),
    .cal_i      (mon_cal),
    .div_n_i    (div_n),
    .cnt_n_i    (cnt_n),
    .cnt_m_i    (cnt_m),
    .cnt_k_i    (cnt_k),
    .hit_top_i  (hit_top),
    .hit_bot_i  (hit_bot),
    .coarse_o   (coarse_o),
    .fine_top_o (fine_top_o),
    .fine_bot_o (fine_bot_o),
    .busy_o     (),
    .done_o     (mon_done),
    .fail_o     (mon_fail),
    .estimate_o (mon_estimate)
  );

endmodule
