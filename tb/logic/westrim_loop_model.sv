// Behavioural loop around the control logic: reference, ring bands, pumps, divider, detectors.
`timescale 1ps / 1fs

module westrim_loop_model
  import westrim_pkg::*;
(
  output logic       ref_clk_o,
  output logic       fb_clk_o,
  output logic       early_o,
  output logic       late_o,
  output logic       hit_top_o,
  output logic       hit_bot_o,

  input  logic [2:0] band_i,
  input  logic [1:0] sel_i,
  input  logic [5:0] icp1_i,
  input  logic [5:0] icp2_i,
  input  logic       run_i,
  input  logic       pump_en_i,
  input  logic       hold_en_i,
  input  logic       preset_i,
  input  logic       div_rst_i,
  input  logic       pfd_rst_i,
  input  logic [6:0] coarse_i,
  input  logic [6:0] fine_top_i,
  input  logic [6:0] fine_bot_i
);

  localparam real Never   = 1.0e18;
  localparam real Tref    = 4000.0;    // ps
  localparam real Latency = 10.0;      // logic clock to output, ps

  // KNOBS
  // The testbench writes these before or during a case.
  real    band_center[8];              // GHz at mid-span control, nominal supply
  real    span        = 0.08;          // relative tuning at either end of the control
  real    corner      = 1.0;           // frequency scale of the process corner
  real    vdd_nominal = 0.70;
  real    vdd         = 0.70;
  real    pushing     = 0.3;           // relative frequency per relative supply
  real    alpha       = 0.15;          // proportional correction a cycle at the reset icp2
  real    gamma       = 0.0703;        // integral gain at the reset icp1, control per ps of pulse
  real    leak_ps     = 0.0;           // static pump imbalance, ps of pulse a cycle
  real    flag_ps     = 45.0;          // lock detector threshold
  real    preset_ns   = 30.0;          // preset time constant
  bit     dead        = 1'b0;          // ring gives no edges
  real    wake_phase  = 0.5;           // ring phase at divider release, in ring periods
  // Front end at tt on transistors: the monitor_fe bench's average steps and delays at code 0
  // (signoff sim monitor_fe --corner tt on commit 79e1c9c).
  real    coarse_zero = 242.3;         // ps
  real    coarse_step = 10.51;
  real    fine_zero   = 33.4;
  real    fine_step   = 0.584;
  real    offset_top  = 1.0;           // comparator and line offsets, ps
  real    offset_bot  = -1.5;
  real    sigma_ps    = 3.0;           // output edge jitter against the reference
  // Extra jitter of the output's falling edge, so that an engine counting the wrong edge
  // reads a wrong estimate.
  real    fall_sigma_ps = 6.0;
  bit     trim_curve  = 1'b0;          // jitter follows icp2 as below
  real    sigma_min   = 2.0;
  real    sigma_slope = 0.4;           // ps a code away from the best code
  int     sigma_best  = 28;
  bit     table_mode  = 1'b0;          // jitter from a table of icp2 codes, read at time zero
  string  table_path  = "";
  real    table_sigma[64];
  bit     table_has[64];
  bit     ref_run     = 1'b1;
  int     seed        = 1;
  bit     fb_free     = 1'b0;          // fb from a free source, for the crossing checks
  real    fb_free_period = 4000.0;
  real    fb_free_phase  = 0.0;        // against the reference edges, ps

  // OBSERVED STATE
  real    x           = 0.0;           // control, -1 to 1 across the span
  real    f_ring      = 0.0;           // GHz
  real    last_error  = 0.0;           // fb minus ref of the last PFD pulse, ps
  int     fb_edges    = 0;
  int     ref_edges   = 0;

  // EVENT TIMES
  real t_ref, t_fall, t_update, t_fb, t_fb_fall, t_anchor;
  real t_top_d, t_bot_d;

  // COMPARATOR PIPELINES
  // Set-reset latch and two resolving stages, all clocked by the delayed reference.
  bit  top_latch, top_stage, bot_latch, bot_stage;

  // PFD STATE
  bit  up_on, dn_on;
  real t_up, t_dn, t_account, charge, up_width, dn_width;

  bit  ring_on, div_on, last_div_rst;
  real free_index;

  initial begin
    band_center[0] = 4.400;
    band_center[1] = 4.048;
    band_center[2] = 3.724;
    band_center[3] = 3.426;
    band_center[4] = 3.152;
    band_center[5] = 2.900;
    band_center[6] = 2.668;
    band_center[7] = 2.455;
  end

  // HELPERS
  function automatic real uniform();
    return (real'($urandom) + 0.5) / 4294967296.0;
  endfunction

  function automatic real gauss();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  // Falling-edge noise draws from its own xorshift stream, so that it leaves the rising
  // edges' jitter sequence unchanged.
  int unsigned fall_state = 32'h2545f491;

  function automatic real fall_uniform();
    fall_state ^= fall_state << 13;
    fall_state ^= fall_state >> 17;
    fall_state ^= fall_state << 5;
    return (real'(fall_state) + 0.5) / 4294967296.0;
  endfunction

  function automatic real fall_gauss();
    return $sqrt(-2.0 * $ln(fall_uniform())) * $cos(6.283185307179586 * fall_uniform());
  endfunction

  function automatic real ring_ghz();
    real f;
    f = band_center[band_i] * corner * (1.0 + span * x) *
        (1.0 + pushing * (vdd - vdd_nominal) / vdd_nominal);
    return f;
  endfunction

  function automatic int ratio();
    return 10 + 2 * int'(sel_i);
  endfunction

  function automatic real fb_period();
    return real'(ratio()) * 1000.0 / f_ring;
  endfunction

  function automatic real jitter();
    real s;
    s = sigma_ps;
    if (table_mode) begin
      if (!table_has[icp2_i]) begin
        $display("ERROR jitter table %s has no code %0d", table_path, icp2_i);
        $fatal(1, "jitter table has no code %0d", icp2_i);
      end
      s = table_sigma[icp2_i];
    end else if (trim_curve) begin
      s = sigma_min + sigma_slope * ((int'(icp2_i) > sigma_best) ? real'(int'(icp2_i) - sigma_best)
                                                                  : real'(sigma_best - int'(icp2_i)));
    end
    return s;
  endfunction

  function automatic void account(real now);
    if (up_on) charge += now - t_account;
    if (dn_on) charge -= now - t_account;
    t_account = now;
  endfunction

  // Output level at time t: the output rising edge nearest t, anchored on the last fb edge,
  // moves by Gaussian jitter, and the falling edge half a period later by its own as well.
  function automatic bit output_high(real t);
    real period, k, phase;
    if (!ring_on) return 1'b0;
    period = 1000.0 / f_ring;
    k = $floor((t - t_anchor) / period + 0.5);
    phase = t - (t_anchor + k * period + jitter() * gauss());
    phase = phase - period * $floor(phase / period);
    return phase < period / 2.0 + fall_sigma_ps * fall_gauss();
  endfunction

  // JITTER TABLE
  // One line "code sigma_ps" a code. Verilator's $sscanf skips characters it cannot convert,
  // so each line is split and checked here character by character.
  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic bit is_space(byte c);
    return c == " " || c == "\t" || c == "\n" || c == "\r";
  endfunction

  function automatic bit is_code(string word);
    if (word.len() == 0 || word.len() > 2) return 1'b0;
    for (int i = 0; i < word.len(); i++) begin
      if (!is_digit(word[i])) return 1'b0;
    end
    return 1'b1;
  endfunction

  // digits, an optional point and digits, an optional exponent; no sign
  function automatic bit is_number(string word);
    int i, mantissa, exponent;
    i = 0;
    mantissa = 0;
    while (i < word.len() && is_digit(word[i])) begin
      i++;
      mantissa++;
    end
    if (i < word.len() && word[i] == ".") begin
      i++;
      while (i < word.len() && is_digit(word[i])) begin
        i++;
        mantissa++;
      end
    end
    if (mantissa == 0) return 1'b0;
    if (i < word.len() && (word[i] == "e" || word[i] == "E")) begin
      i++;
      if (i < word.len() && (word[i] == "+" || word[i] == "-")) i++;
      exponent = 0;
      while (i < word.len() && is_digit(word[i])) begin
        i++;
        exponent++;
      end
      if (exponent == 0) return 1'b0;
    end
    return i == word.len();
  endfunction

  function automatic void table_error(string path, int number, string detail);
    $display("ERROR jitter table %s line %0d: %s", path, number, detail);
    $fatal(1, "jitter table %s: %s", path, detail);
  endfunction

  function automatic void load_table(string path);
    int    fd, number, code, start;
    string line, words[$];
    real   value;
    fd = $fopen(path, "r");
    if (fd == 0) table_error(path, 0, "cannot open");
    foreach (table_has[i]) table_has[i] = 1'b0;
    number = 0;
    while ($fgets(line, fd) > 0) begin
      number++;
      // split into words
      words.delete();
      start = -1;
      for (int i = 0; i <= line.len(); i++) begin
        if (i == line.len() || is_space(line[i])) begin
          if (start >= 0) words.push_back(line.substr(start, i - 1));
          start = -1;
        end else if (start < 0) begin
          start = i;
        end
      end
      if (words.size() != 2 || !is_code(words[0]) || !is_number(words[1])) begin
        table_error(path, number, {"garbled line: ", line});
      end
      code  = words[0].atoi();
      value = words[1].atoreal();
      if (code > 63) table_error(path, number, $sformatf("code %0d above 63", code));
      if (table_has[code]) table_error(path, number, $sformatf("code %0d given twice", code));
      if (!(value > 0.0 && value < 1000.0)) begin
        table_error(path, number, $sformatf("sigma %g ps out of range", value));
      end
      table_has[code]   = 1'b1;
      table_sigma[code] = value;
    end
    $fclose(fd);
    // every code the trim may reach
    for (int c = int'(ResetIcp2Min); c <= int'(ResetIcp2Max); c++) begin
      if (!table_has[c]) table_error(path, number, $sformatf("code %0d missing", c));
    end
    table_path = path;
    table_mode = 1'b1;
  endfunction

  function automatic real line_delay(logic [6:0] fine, real offset);
    return coarse_zero + coarse_step * real'(coarse_i) + fine_zero + fine_step * real'(fine) + offset;
  endfunction

  // RING AND DIVIDER UPDATE
  // Called after every control change. The divider keeps its phase when the period changes.
  function automatic void retune(real now);
    real old_period, new_period;
    bit  was_on;
    was_on  = ring_on;
    ring_on = run_i && !dead;
    if (!ring_on) begin
      f_ring = 0.0;
      t_fb   = Never;
      return;
    end
    old_period = (f_ring > 0.0) ? fb_period() : 0.0;
    f_ring     = ring_ghz();
    new_period = fb_period();
    if (!div_on) begin
      t_fb = Never;
    end else if (!was_on || t_fb >= Never) begin
      t_fb     = now + (real'(ratio() - 1) + wake_phase) * 1000.0 / f_ring;
      t_anchor = now;
    end else if (old_period > 0.0) begin
      t_fb = now + (t_fb - now) * new_period / old_period;
    end
  endfunction

  // EVENT LOOP
  initial begin
    real   now, next;
    string path;
    if ($value$plusargs("jitter_table=%s", path)) load_table(path);
    void'($urandom(seed));
    fall_state = fall_state ^ seed;
    ref_clk_o = 1'b0;
    fb_clk_o  = 1'b0;
    early_o   = 1'b0;
    late_o    = 1'b0;
    hit_top_o = 1'b0;
    hit_bot_o = 1'b0;
    t_ref      = 1000.0;
    t_fall     = Never;
    t_update   = Never;
    t_fb       = Never;
    t_fb_fall  = Never;
    t_anchor   = 0.0;
    t_top_d    = Never;
    t_bot_d    = Never;
    top_latch  = 1'b0;
    top_stage  = 1'b0;
    bot_latch  = 1'b0;
    bot_stage  = 1'b0;
    t_account  = 0.0;
    charge     = 0.0;
    up_width   = 0.0;
    dn_width   = 0.0;
    last_div_rst = 1'b1;
    free_index   = -1.0;

    forever begin
      next = t_ref;
      if (t_fall < next) next = t_fall;
      if (t_update < next) next = t_update;
      if (t_fb < next) next = t_fb;
      if (t_fb_fall < next) next = t_fb_fall;
      if (t_top_d < next) next = t_top_d;
      if (t_bot_d < next) next = t_bot_d;
      // Events keep their exact times, and only the delay is rounded to the time precision.
      if (next > $realtime) #(next - $realtime);
      now = next;

      // REFERENCE EDGES
      if (now >= t_ref) begin
        t_ref = now + Tref;
        if (ref_run) begin
          ref_clk_o = 1'b1;
          ref_edges++;
          t_fall   = now + Tref / 2.0;
          t_update = now + Latency;
          account(now);
          if (pfd_rst_i) begin
            up_on = 1'b0;
            dn_on = 1'b0;
          end else if (dn_on) begin
            dn_on      = 1'b0;
            dn_width   = (now - t_dn > dn_width) ? now - t_dn : dn_width;
            last_error = t_dn - now;
          end else begin
            up_on = 1'b1;
            t_up  = now;
          end
          t_top_d = now + line_delay(fine_top_i, offset_top);
          t_bot_d = now + line_delay(fine_bot_i, offset_bot);
        end
      end

      if (now >= t_fall) begin
        t_fall    = Never;
        ref_clk_o = 1'b0;
        // Flags change on the falling reference edge, as the lock detector retimes them.
        if (up_on && now - t_up > up_width) up_width = now - t_up;
        if (dn_on && now - t_dn > dn_width) dn_width = now - t_dn;
        late_o   = (up_width > flag_ps);
        early_o  = (dn_width > flag_ps);
        up_width = 0.0;
        dn_width = 0.0;
      end

      // CONTROL UPDATE AFTER THE LOGIC'S EDGE
      if (now >= t_update) begin
        real q, shift;
        t_update = Never;
        account(now);
        q      = charge;
        charge = 0.0;
        if (pfd_rst_i) begin
          up_on = 1'b0;
          dn_on = 1'b0;
        end
        if (!hold_en_i) begin
          // isolated capacitor keeps its voltage
        end else if (preset_i) begin
          x = x * $exp(-Tref / (preset_ns * 1000.0));
        end else if (pump_en_i) begin
          x = x + gamma * (real'(icp1_i) / real'(icp1_for_sel(sel_i))) * (q + leak_ps) / Tref;
          if (x > 1.0) x = 1.0;
          if (x < -1.0) x = -1.0;
        end
        div_on = !div_rst_i;
        if (div_rst_i) begin
          fb_clk_o  = 1'b0;
          t_fb_fall = Never;
        end
        if (div_on && last_div_rst) begin
          t_fb = Never;
        end
        last_div_rst = div_rst_i;
        if (fb_free) begin
          if (t_fb >= Never || free_index < 0.0) begin
            free_index = $ceil((now - 1000.0 - fb_free_phase) / fb_free_period);
            t_fb       = 1000.0 + fb_free_phase + free_index * fb_free_period;
          end
        end else begin
          free_index = -1.0;
          retune(now);
        end
        if (!fb_free && pump_en_i && ring_on && div_on && t_fb < Never) begin
          shift = alpha * (real'(icp2_i) / real'(ResetIcp2)) * q;
          t_fb  = (t_fb - shift > now) ? t_fb - shift : now + 1.0;
        end
      end

      // FEEDBACK EDGES
      if (now >= t_fb) begin
        fb_clk_o  = 1'b1;
        fb_edges++;
        t_anchor  = now;
        if (fb_free) begin
          free_index = free_index + 1.0;
          t_fb       = 1000.0 + fb_free_phase + free_index * fb_free_period;
          t_fb_fall  = now + fb_free_period / 2.0;
        end else begin
          t_fb_fall = now + fb_period() / 2.0;
          t_fb      = now + fb_period();
        end
        account(now);
        if (!pfd_rst_i) begin
          if (up_on) begin
            up_on      = 1'b0;
            up_width   = (now - t_up > up_width) ? now - t_up : up_width;
            last_error = now - t_up;
          end else begin
            dn_on = 1'b1;
            t_dn  = now;
          end
        end
      end

      if (now >= t_fb_fall) begin
        t_fb_fall = Never;
        fb_clk_o  = 1'b0;
      end

      // COMPARATORS
      // edge_cmp as westrim_core wires it: the delayed reference clocks it and clk_out is its
      // data. q shows the level of clk_out at a delayed edge two delayed edges later and holds
      // it for one reference period.
      if (now >= t_top_d) begin
        t_top_d   = Never;
        hit_top_o = top_stage;
        top_stage = top_latch;
        top_latch = output_high(now);
      end
      if (now >= t_bot_d) begin
        t_bot_d   = Never;
        hit_bot_o = bot_stage;
        bot_stage = bot_latch;
        bot_latch = output_high(now);
      end
    end
  end

endmodule
