// Jitter monitor update engine: coarse search, step calibration, median and dead-zone runs.
module westrim_monitor (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        en_i,
  input  logic        start_i,
  input  logic        cal_i,
  input  logic [4:0]  div_n_i,
  input  logic [14:0] cnt_n_i,
  input  logic [13:0] cnt_m_i,
  input  logic [13:0] cnt_k_i,
  input  logic        hit_top_i,
  input  logic        hit_bot_i,
  output logic [6:0]  coarse_o,
  output logic [6:0]  fine_top_o,
  output logic [6:0]  fine_bot_o,
  output logic        busy_o,
  output logic        done_o,
  output logic        fail_o,
  output logic [15:0] estimate_o
);

  // CONSTANTS
  localparam logic [6:0]  MidCode     = 7'd64;
  localparam logic [6:0]  StepStart   = 7'd6;
  localparam logic [5:0]  RunCap      = 6'd32;
  localparam logic [1:0]  RecentreCap = 2'd2;
  localparam logic [6:0]  SearchReach = 7'd62;
  localparam logic [16:0] MidSum      = 17'd32768;  // both lines at mid-code, Q8
  localparam logic [20:0] Step12Min   = 21'd6144;   // coarse step of two fine codes
  // Twelve periods in Q8 fine codes times div_n is 12 * 256 * 4000 ps over the fine step,
  // so these bounds accept a fine step of 1.2 ps down to 0.3 ps.
  localparam logic signed [35:0] Period12Min = 36'sd10_240_000;
  localparam logic signed [35:0] Period12Max = 36'sd40_960_000;
  // The coarse DAC's largest string (345 kOhm on 50 fF, 20% more at ss) settles in about
  // 120 ns, so each window waits 48 reference cycles after a code change.
  localparam logic [14:0] SettleCycles = 15'd48;
  localparam logic [14:0] DrainCycles  = 15'd3;

  // TYPES
  typedef enum logic [1:0] {
    LsUpdate,
    LsNeighbour,
    LsDivide,
    LsDone
  } stage_e;

  typedef struct packed {
    stage_e             stage;
    logic [14:0]        target;
    logic [6:0]         code;
    logic [6:0]         dmax;
    logic signed [1:0]  sign;
    logic               prev_valid;
    logic [6:0]         prev_code;
    logic [14:0]        prev_hits;
    logic [6:0]         here_code;
    logic [14:0]        here_hits;
    logic [6:0]         low;
    logic signed [15:0] num;
    logic signed [15:0] den;
    logic [15:0]        position;  // code times 256
  } line_t;

  typedef struct packed {
    line_t line;
    logic  clamp;
  } step_t;

  typedef enum logic [4:0] {
    StIdle,
    StSearch,
    StNextUp,
    StNextDown,
    StCalRun,
    StCalStep,
    StCalPeriod,
    StCalCheck,
    StMedian,
    StCentre,
    StFinal,
    StResult,
    StRunWindow,
    StRunProcess,
    StRunDivide,
    StRunCheck,
    StRunEnd,
    StFail
  } state_e;

  typedef enum logic [1:0] {
    RunCal,
    RunMedian,
    RunFinal
  } run_e;

  typedef enum logic [1:0] {
    WinIdle,
    WinSettle,
    WinCount,
    WinDrain
  } win_e;

  // UPDATE RULE
  // One pass of Figure 6 of PLL Architecture for Adaptive Jitter Optimization, for a line
  // whose delay grows with its code, so too many hits move the code up.
  function automatic step_t line_step(line_t line, logic [14:0] hits, logic [13:0] k);
    step_t              out;
    logic signed [15:0] error;
    logic [14:0]        size;
    logic signed [1:0]  sign;
    logic [6:0]         mag;
    logic signed [8:0]  delta;
    logic signed [8:0]  next;
    logic signed [8:0]  neighbour;

    out.line  = line;
    out.clamp = 1'b0;
    error     = $signed({1'b0, hits}) - $signed({1'b0, line.target});
    size      = error[15] ? 15'(-error) : 15'(error);
    sign      = (error > 0) ? 2'sd1 : (error < 0) ? -2'sd1 : 2'sd0;
    delta     = '0;
    mag       = '0;
    next      = '0;
    neighbour = '0;

    if (line.stage == LsNeighbour) begin
      out.line = set_divide(line, line.here_code, line.here_hits, line.code, hits);
    end else begin
      // step size
      if (size < {8'd0, line.dmax}) begin
        mag = size[6:0];
      end else if (sign != 0 && sign == line.sign) begin
        mag = line.dmax;
      end else if (sign != 0 && line.sign != 0) begin
        mag = line.dmax - 7'd1;
      end else begin
        mag = '0;
      end

      // coarse or fine mode
      if (size > {1'b0, k}) begin
        delta         = (sign < 0) ? -$signed({2'b0, mag}) : $signed({2'b0, mag});
        out.line.dmax = mag;
      end else if (mag != 0) begin
        delta         = 9'(sign);
        out.line.dmax = 7'd1;
      end else begin
        delta         = '0;
        out.line.dmax = '0;
      end
      out.line.sign = sign;

      if (delta != 0) begin
        next = $signed({2'b0, line.code}) + delta;
        if (next < 0 || next > 9'sd127) begin
          out.clamp = 1'b1;
        end else begin
          out.line.prev_valid = 1'b1;
          out.line.prev_code  = line.code;
          out.line.prev_hits  = hits;
          out.line.code       = next[6:0];
        end
      end else if (error == 0) begin
        out.line.position = {1'b0, line.code, 8'd0};
        out.line.stage    = LsDone;
      end else begin
        // converged: interpolate against the code across the target
        neighbour = $signed({2'b0, line.code}) + 9'(sign);
        if (neighbour < 0 || neighbour > 9'sd127) begin
          out.clamp = 1'b1;
        end else if (line.prev_valid && line.prev_code == neighbour[6:0]) begin
          out.line = set_divide(out.line, line.code, hits, neighbour[6:0], line.prev_hits);
        end else begin
          out.line.stage     = LsNeighbour;
          out.line.here_code = line.code;
          out.line.here_hits = hits;
          out.line.code      = neighbour[6:0];
        end
      end
    end
    return out;
  endfunction

  function automatic line_t line_start(logic [14:0] target, logic [6:0] code);
    line_t out;
    out        = '0;
    out.stage  = LsUpdate;
    out.target = target;
    out.code   = code;
    out.dmax   = StepStart;
    out.sign   = 2'sd1;
    return out;
  endfunction

  // Operands of the interpolation, the lower code holding the larger count.
  function automatic line_t set_divide(line_t line, logic [6:0] code_a, logic [14:0] hits_a,
                                       logic [6:0] code_b, logic [14:0] hits_b);
    line_t       out;
    logic [14:0] hits_low, hits_high;

    out = line;
    if (code_a < code_b) begin
      out.low   = code_a;
      hits_low  = hits_a;
      hits_high = hits_b;
    end else begin
      out.low   = code_b;
      hits_low  = hits_b;
      hits_high = hits_a;
    end
    out.num   = $signed({1'b0, hits_low}) - $signed({1'b0, line.target});
    out.den   = $signed({1'b0, hits_low}) - $signed({1'b0, hits_high});
    out.stage = LsDivide;
    return out;
  endfunction

  // Fraction of a code in Q8, 0 to 256, from the divider's quotient.
  function automatic logic [8:0] fraction(logic signed [15:0] num, logic signed [15:0] den,
                                          logic [7:0] quotient);
    if (den <= 0) begin
      return 9'd128;
    end else if (num <= 0) begin
      return 9'd0;
    end else if (num >= den) begin
      return 9'd256;
    end
    return {1'b0, quotient};
  endfunction

  function automatic logic divide_plain(logic signed [15:0] num, logic signed [15:0] den);
    return den > 0 && num > 0 && num < den;
  endfunction

  // REGISTERS
  state_e             state_q;
  run_e               run_kind_q;
  win_e               win_state_q;
  logic [14:0]        n_q;
  logic [13:0]        m_q, k_q;
  logic [4:0]         div_q;
  logic [6:0]         coarse_q;
  line_t              top_q, bot_q;
  logic [14:0]        rem_top_q, rem_bot_q;
  logic [7:0]         quo_top_q, quo_bot_q;
  logic [2:0]         div_count_q;
  logic [5:0]         run_windows_q;
  logic               win_pending_q, win_done_q, window_q;
  logic [14:0]        win_timer_q;
  logic [1:0]         sync_top_q, sync_bot_q, count_en_q;
  logic [14:0]        hits_top_q, hits_bot_q;
  logic [6:0]         dist_q, edge_q, second_q;
  logic               side_down_q, up_q, down_q, below_q, above_q;
  logic [2:0]         cal_index_q;
  logic [16:0]        sums_q [8];     // both lines' medians added, Q8 codes
  logic signed [20:0] step12_q;       // twelve mean coarse steps, Q8 fine codes
  logic signed [29:0] period12_q;     // twelve output periods, Q8 fine codes
  logic               steps_ok_q, calibrated_q;
  logic [6:0]         span_q;
  logic signed [17:0] shift_q;
  logic [2:0]         best_index_q;
  logic [16:0]        best_distance_q;
  logic [15:0]        median_top_q, median_bot_q;
  logic signed [21:0] offset12_q;     // twelve times the median's distance from mid-code
  logic signed [7:0]  moves_q;
  logic [1:0]         recentre_q;
  logic               done_q, fail_q;
  logic [15:0]        estimate_q;     // dead zone, Q8 fine codes

  // HIT SYNCHRONISERS AND COUNTERS
  // The count enable is delayed as far as the hits, so a window counts exactly the decisions
  // made while its codes were applied.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      sync_top_q <= '0;
      sync_bot_q <= '0;
      count_en_q <= '0;
    end else begin
      sync_top_q <= {sync_top_q[0], hit_top_i};
      sync_bot_q <= {sync_bot_q[0], hit_bot_i};
      count_en_q <= {count_en_q[0], window_q};
    end
  end

  // COMBINATIONAL HELPERS
  step_t              top_step, bot_step;
  logic               needs_window;
  logic               majority;
  logic [6:0]         search_code;
  logic signed [17:0] diffs [6];
  logic signed [20:0] step_sum;
  logic [6:0]         span;
  logic signed [17:0] edge_shift;
  logic signed [35:0] period_check;
  logic [16:0]        distance;
  logic signed [21:0] threshold;
  logic signed [8:0]  moved;
  logic signed [17:0] dead_zone;
  logic [16:0]        median_sum;

  assign needs_window = !win_pending_q
                      && (state_q == StSearch || state_q == StRunWindow
                          || (state_q == StNextUp && coarse_q <= 7'd126)
                          || (state_q == StNextDown && coarse_q != 7'd0));
  assign top_step = line_step(top_q, hits_top_q, k_q);
  assign bot_step = line_step(bot_q, hits_bot_q, k_q);
  assign majority = ({1'b0, hits_top_q} + {1'b0, hits_bot_q}) > {1'b0, n_q};
  assign search_code = (dist_q == 0) ? MidCode :
                       side_down_q ? MidCode - dist_q : MidCode + dist_q;

  always_comb begin
    diffs[0] = $signed({1'b0, sums_q[0]}) - $signed({1'b0, sums_q[1]});
    diffs[1] = $signed({1'b0, sums_q[1]}) - $signed({1'b0, sums_q[2]});
    diffs[2] = $signed({1'b0, sums_q[2]}) - $signed({1'b0, sums_q[3]});
    diffs[3] = $signed({1'b0, sums_q[4]}) - $signed({1'b0, sums_q[5]});
    diffs[4] = $signed({1'b0, sums_q[5]}) - $signed({1'b0, sums_q[6]});
    diffs[5] = $signed({1'b0, sums_q[6]}) - $signed({1'b0, sums_q[7]});
    step_sum = '0;
    for (int i = 0; i < 6; i++) begin
      step_sum = step_sum + 21'(diffs[i]);
    end
    if (second_q > edge_q) begin
      span       = second_q - edge_q;
      edge_shift = $signed({1'b0, sums_q[5]}) - $signed({1'b0, sums_q[1]});
    end else begin
      span       = edge_q - second_q;
      edge_shift = $signed({1'b0, sums_q[1]}) - $signed({1'b0, sums_q[5]});
    end
  end

  assign period_check = 36'(period12_q) * $signed({31'd0, div_q});

  assign threshold  = 22'((3 * 23'(step12_q)) >>> 2);
  assign moved      = $signed({2'b0, coarse_q}) + 9'(moves_q);
  assign median_sum = {1'b0, top_q.position} + {1'b0, bot_q.position};
  assign distance   = (median_sum > MidSum) ? median_sum - MidSum : MidSum - median_sum;
  assign dead_zone  = ($signed({2'b0, bot_q.position}) - $signed({2'b0, median_bot_q}))
                    - ($signed({2'b0, top_q.position}) - $signed({2'b0, median_top_q}));

  // Codes of the i-th calibration run: four around each edge, from one below it.
  function automatic logic [6:0] cal_code(logic [2:0] index, logic [6:0] first, logic [6:0] other);
    return (index[2] ? other : first) + {5'd0, index[1:0]} - 7'd1;
  endfunction

  // WINDOW AND ENGINE
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q         <= StIdle;
      run_kind_q      <= RunCal;
      win_state_q     <= WinIdle;
      n_q             <= '0;
      m_q             <= '0;
      k_q             <= '0;
      div_q           <= '0;
      coarse_q        <= MidCode;
      top_q           <= line_start('0, MidCode);
      bot_q           <= line_start('0, MidCode);
      rem_top_q       <= '0;
      rem_bot_q       <= '0;
      quo_top_q       <= '0;
      quo_bot_q       <= '0;
      div_count_q     <= '0;
      run_windows_q   <= '0;
      win_pending_q   <= 1'b0;
      win_done_q      <= 1'b0;
      window_q        <= 1'b0;
      win_timer_q     <= '0;
      hits_top_q      <= '0;
      hits_bot_q      <= '0;
      dist_q          <= '0;
      edge_q          <= '0;
      second_q        <= '0;
      side_down_q     <= 1'b0;
      up_q            <= 1'b0;
      down_q          <= 1'b0;
      below_q         <= 1'b0;
      above_q         <= 1'b0;
      cal_index_q     <= '0;
      for (int i = 0; i < 8; i++) begin
        sums_q[i] <= '0;
      end
      step12_q        <= '0;
      period12_q      <= '0;
      steps_ok_q      <= 1'b0;
      calibrated_q    <= 1'b0;
      span_q          <= '0;
      shift_q         <= '0;
      best_index_q    <= '0;
      best_distance_q <= '0;
      median_top_q    <= '0;
      median_bot_q    <= '0;
      offset12_q      <= '0;
      moves_q         <= '0;
      recentre_q      <= '0;
      done_q          <= 1'b0;
      fail_q          <= 1'b0;
      estimate_q      <= '0;
    end else begin
      done_q     <= 1'b0;
      win_done_q <= 1'b0;

      // window: settle, count, drain
      if (count_en_q[1] && sync_top_q[1]) hits_top_q <= hits_top_q + 15'd1;
      if (count_en_q[1] && sync_bot_q[1]) hits_bot_q <= hits_bot_q + 15'd1;
      unique case (win_state_q)
        WinIdle: ;
        WinSettle: begin
          win_timer_q <= win_timer_q + 15'd1;
          if (win_timer_q == SettleCycles - 15'd1) begin
            win_state_q <= WinCount;
            win_timer_q <= '0;
            window_q    <= 1'b1;
          end
        end
        WinCount: begin
          win_timer_q <= win_timer_q + 15'd1;
          if (win_timer_q == n_q - 15'd1) begin
            win_state_q <= WinDrain;
            win_timer_q <= '0;
            window_q    <= 1'b0;
          end
        end
        WinDrain: begin
          win_timer_q <= win_timer_q + 15'd1;
          if (win_timer_q == DrainCycles - 15'd1) begin
            win_state_q <= WinIdle;
            win_done_q  <= 1'b1;
          end
        end
        default: win_state_q <= WinIdle;
      endcase

      // A state that needs a window starts one on entry and acts on its counts.
      if (needs_window) begin
        win_pending_q <= 1'b1;
        win_state_q   <= WinSettle;
        win_timer_q   <= '0;
        hits_top_q    <= '0;
        hits_bot_q    <= '0;
        if (state_q == StSearch) begin
          coarse_q <= search_code;
        end
      end

      unique case (state_q)
        StIdle: begin
          if (start_i && en_i) begin
            fail_q <= 1'b0;
            n_q    <= cnt_n_i;
            m_q    <= cnt_m_i;
            k_q    <= cnt_k_i;
            div_q  <= div_n_i;
            if (div_n_i < 5'd10 || div_n_i > 5'd16 || cnt_m_i == 0
                || {cnt_m_i, 1'b0} >= cnt_n_i) begin
              state_q <= StFail;
            end else if (cal_i) begin
              calibrated_q <= 1'b0;
              dist_q       <= '0;
              side_down_q  <= 1'b0;
              top_q.code   <= MidCode;
              bot_q.code   <= MidCode;
              state_q      <= StSearch;
            end else if (!calibrated_q) begin
              state_q <= StFail;
            end else begin
              recentre_q <= '0;
              state_q    <= StMedian;
            end
          end
        end

        // SEARCH FROM MID-CODE
        StSearch: begin
          if (win_done_q) begin
            win_pending_q <= 1'b0;
            if (dist_q == 0) begin
              up_q   <= majority;
              down_q <= majority;
              dist_q <= 7'd1;
            end else if (!side_down_q) begin
              if (up_q && !majority) begin
                edge_q   <= coarse_q - 7'd1;
                coarse_q <= coarse_q + 7'd1;
                below_q  <= 1'b0;
                state_q  <= StNextUp;
              end else begin
                up_q        <= majority;
                side_down_q <= 1'b1;
              end
            end else begin
              if (majority && !down_q) begin
                edge_q   <= coarse_q;
                coarse_q <= coarse_q + 7'd2;
                below_q  <= 1'b0;
                state_q  <= StNextUp;
              end else if (dist_q == SearchReach) begin
                state_q <= StFail;
              end else begin
                down_q      <= majority;
                side_down_q <= 1'b0;
                dist_q      <= dist_q + 7'd1;
              end
            end
          end
        end

        // NEXT EDGE, ABOVE THEN BELOW
        StNextUp: begin
          if (coarse_q > 7'd126) begin
            coarse_q      <= edge_q - 7'd1;
            above_q       <= 1'b1;
            state_q       <= StNextDown;
          end else if (win_done_q) begin
            win_pending_q <= 1'b0;
            if (below_q && !majority) begin
              second_q    <= coarse_q - 7'd1;
              cal_index_q <= '0;
              state_q     <= StCalRun;
            end else if (coarse_q == 7'd126) begin
              coarse_q <= edge_q - 7'd1;
              above_q  <= 1'b1;
              state_q  <= StNextDown;
            end else begin
              below_q  <= majority;
              coarse_q <= coarse_q + 7'd1;
            end
          end
        end

        StNextDown: begin
          if (coarse_q == 7'd0) begin
            state_q <= StFail;
          end else if (win_done_q) begin
            win_pending_q <= 1'b0;
            if (majority && !above_q) begin
              second_q    <= coarse_q;
              cal_index_q <= '0;
              state_q     <= StCalRun;
            end else if (coarse_q == 7'd1) begin
              state_q <= StFail;
            end else begin
              above_q  <= majority;
              coarse_q <= coarse_q - 7'd1;
            end
          end
        end

        // MEDIANS AROUND BOTH EDGES
        StCalRun: begin
          coarse_q      <= cal_code(cal_index_q, edge_q, second_q);
          top_q         <= line_start(n_q >> 1, MidCode);
          bot_q         <= line_start(n_q >> 1, MidCode);
          run_windows_q <= '0;
          run_kind_q    <= RunCal;
          state_q       <= StRunWindow;
        end

        // STEP AND PERIOD
        // step12 is twelve mean coarse steps in Q8 fine codes: six steps, each a sum of two lines.
        StCalStep: begin
          steps_ok_q <= diffs[0] > 0 && diffs[1] > 0 && diffs[2] > 0
                     && diffs[3] > 0 && diffs[4] > 0 && diffs[5] > 0;
          step12_q   <= step_sum;
          span_q     <= span;
          shift_q    <= edge_shift;
          state_q    <= StCalPeriod;
        end

        StCalPeriod: begin
          period12_q <= 30'($signed({1'b0, span_q}) * 30'(step12_q)) + 30'(6 * 30'(shift_q));
          state_q    <= StCalCheck;
        end

        StCalCheck: begin
          if (!steps_ok_q || step12_q < $signed(Step12Min)
              || period_check < Period12Min || period_check > Period12Max) begin
            state_q <= StFail;
          end else begin
            coarse_q     <= cal_code(best_index_q, edge_q, second_q);
            calibrated_q <= 1'b1;
            recentre_q   <= '0;
            state_q      <= StMedian;
          end
        end

        // MEDIANS AND RE-CENTRING
        StMedian: begin
          top_q         <= line_start(n_q >> 1, MidCode);
          bot_q         <= line_start(n_q >> 1, MidCode);
          run_windows_q <= '0;
          run_kind_q    <= RunMedian;
          state_q       <= StRunWindow;
        end

        // The coarse code moves when the median sits over three quarters of a mean coarse step
        // from mid-code; a half-step threshold toggled between two codes where steps are uneven.
        StCentre: begin
          if (offset12_q > threshold) begin
            offset12_q <= offset12_q - 22'(step12_q);
            moves_q    <= moves_q + 8'sd1;
          end else if (offset12_q < -threshold) begin
            offset12_q <= offset12_q + 22'(step12_q);
            moves_q    <= moves_q - 8'sd1;
          end else if (moves_q == 0) begin
            state_q <= StFinal;
          end else if (recentre_q == RecentreCap) begin
            state_q <= StFail;
          end else if (moved < 0 || moved > 9'sd127) begin
            state_q <= StFail;
          end else begin
            coarse_q   <= moved[6:0];
            recentre_q <= recentre_q + 2'd1;
            state_q    <= StMedian;
          end
        end

        // DEAD ZONE
        StFinal: begin
          top_q         <= line_start(n_q - {1'b0, m_q}, 7'((median_top_q + 16'd128) >> 8));
          bot_q         <= line_start({1'b0, m_q}, 7'((median_bot_q + 16'd128) >> 8));
          run_windows_q <= '0;
          run_kind_q    <= RunFinal;
          state_q       <= StRunWindow;
        end

        StResult: begin
          if (dead_zone < 0 || dead_zone > 18'sd65535) begin
            state_q <= StFail;
          end else begin
            estimate_q <= dead_zone[15:0];
            done_q     <= 1'b1;
            state_q    <= StIdle;
          end
        end

        // UPDATE RUN OF BOTH LINES
        StRunWindow: begin
          if (win_done_q) begin
            win_pending_q <= 1'b0;
            state_q       <= StRunProcess;
          end
        end

        // Nothing is committed when either line would leave the code range.
        StRunProcess: begin
          run_windows_q <= run_windows_q + 6'd1;
          if ((top_q.stage != LsDone && top_step.clamp)
              || (bot_q.stage != LsDone && bot_step.clamp)) begin
            state_q <= StFail;
          end else begin
            if (top_q.stage != LsDone) begin
              top_q     <= top_step.line;
              rem_top_q <= divide_plain(top_step.line.num, top_step.line.den)
                         ? 15'(top_step.line.num) : '0;
              quo_top_q <= '0;
            end
            if (bot_q.stage != LsDone) begin
              bot_q     <= bot_step.line;
              rem_bot_q <= divide_plain(bot_step.line.num, bot_step.line.den)
                         ? 15'(bot_step.line.num) : '0;
              quo_bot_q <= '0;
            end
            div_count_q <= '0;
            state_q     <= StRunDivide;
          end
        end

        // restoring division, eight quotient bits
        StRunDivide: begin
          if (top_q.stage == LsDivide) begin
            if ({rem_top_q, 1'b0} >= 16'(top_q.den)) begin
              rem_top_q <= 15'({rem_top_q, 1'b0} - 16'(top_q.den));
              quo_top_q <= {quo_top_q[6:0], 1'b1};
            end else begin
              rem_top_q <= {rem_top_q[13:0], 1'b0};
              quo_top_q <= {quo_top_q[6:0], 1'b0};
            end
          end
          if (bot_q.stage == LsDivide) begin
            if ({rem_bot_q, 1'b0} >= 16'(bot_q.den)) begin
              rem_bot_q <= 15'({rem_bot_q, 1'b0} - 16'(bot_q.den));
              quo_bot_q <= {quo_bot_q[6:0], 1'b1};
            end else begin
              rem_bot_q <= {rem_bot_q[13:0], 1'b0};
              quo_bot_q <= {quo_bot_q[6:0], 1'b0};
            end
          end
          div_count_q <= div_count_q + 3'd1;
          if (div_count_q == 3'd7) begin
            state_q <= StRunCheck;
          end
        end

        StRunCheck: begin
          if (top_q.stage == LsDivide) begin
            top_q.position <= {1'b0, top_q.low, 8'd0}
                            + 16'(fraction(top_q.num, top_q.den, quo_top_q));
            top_q.stage    <= LsDone;
          end
          if (bot_q.stage == LsDivide) begin
            bot_q.position <= {1'b0, bot_q.low, 8'd0}
                            + 16'(fraction(bot_q.num, bot_q.den, quo_bot_q));
            bot_q.stage    <= LsDone;
          end
          if ((top_q.stage == LsDone || top_q.stage == LsDivide)
              && (bot_q.stage == LsDone || bot_q.stage == LsDivide)) begin
            state_q <= StRunEnd;
          end else if (run_windows_q == RunCap) begin
            state_q <= StFail;
          end else begin
            state_q <= StRunWindow;
          end
        end

        StRunEnd: begin
          unique case (run_kind_q)
            RunCal: begin
              sums_q[cal_index_q] <= median_sum;
              cal_index_q         <= cal_index_q + 3'd1;
              // nearest to mid-code so far, the first on a tie
              if (cal_index_q == 0 || distance < best_distance_q) begin
                best_index_q    <= cal_index_q;
                best_distance_q <= distance;
              end
              if (cal_index_q == 3'd7) begin
                state_q <= StCalStep;
              end else begin
                state_q <= StCalRun;
              end
            end
            RunMedian: begin
              median_top_q <= top_q.position;
              median_bot_q <= bot_q.position;
              offset12_q   <= 22'sd6 * (22'($signed({1'b0, median_sum})) - 22'sd32768);
              moves_q      <= '0;
              state_q      <= StCentre;
            end
            default: state_q <= StResult;
          endcase
        end

        StFail: begin
          fail_q     <= 1'b1;
          estimate_q <= '0;
          done_q     <= 1'b1;
          state_q    <= StIdle;
        end

        default: state_q <= StIdle;
      endcase

      // A cleared enable ends any run; codes and calibration are kept.
      if (!en_i) begin
        state_q       <= StIdle;
        win_state_q   <= WinIdle;
        win_pending_q <= 1'b0;
        window_q      <= 1'b0;
        done_q        <= 1'b0;
      end
    end
  end

  assign coarse_o   = coarse_q;
  assign fine_top_o = top_q.code;
  assign fine_bot_o = bot_q.code;
  assign busy_o     = state_q != StIdle;
  assign done_o     = done_q;
  assign fail_o     = fail_q;
  assign estimate_o = estimate_q;

endmodule
