// Real-number model of peatagclock, stepped in time around the sequencer's own RTL.

`timescale 1ns / 1ps

module peatagclock_model #(
    parameter real STEP_NS = 2.0,
    parameter real RELEASE_US = 6.0,  // rst_n released, as in tb_lock
    parameter int  MAX_EDGES = 4096
);

  // BLOCK FIGURES
  real k_v_per_us;     // tvc_source into C1: K
  real ramp_max_v;     // highest voltage a ramp of tvc_source reaches
  real gm_us;          // transconductor at the locked common mode
  real i_tail_na;      // transconductor tail
  real c_h_pf;         // hold capacitor with the integrator's own wiring
  real preset_v;       // Vh while init is high, settled
  real preset_t_us[$]; // Vh while init is high, after power-up
  real preset_vh[$];
  real vh_min_v;       // range that the integrator can drive
  real vh_max_v;
  real kv_mhz_per_v;   // |df/dVh| at 1 MHz
  real osc_duty;       // VCO high time over its period near 1 MHz
  real osc_start_us;   // first clock edge after power-up
  real pull_t_us[$];   // C3 and C4 after init falls, with their switches open
  real pull_v[$];
  real ready_t_us[$];  // integrator gain after init falls, against the settled gain
  real ready_gain[$];
  real offset_t_us[$]; // integrator output current after init falls, whatever the input
  real offset_na[$];
  real osc_edges_us[$]; // clock edges of the VCO's start with Vh on the preset
  real table_vh[$];    // VCO table, Vh in V
  real table_f[$];     // VCO table, f in MHz

  // RUN SETTINGS
  real duty = 0.5;
  real wait_us = 4.0;
  real burst_us = 56.0;
  real fref_mhz = 1.0;
  real forced_preset_mhz = 0.0;
  int refd_start = 0;  // power-up state of REFD, whose flip-flop has no reset
  string parameter_file;
  string trace_file = "";

  // A whole token that reads as one real number.
  task automatic read_number(input string text, output real value, output bit ok);
    string rest;
    ok = $sscanf(text, "%f%s", value, rest) == 1;
  endtask

  // PARAMETER FILE
  // Every line is "name = value" or a curve point "name = x y". Every figure starts negative, so one that the file
  // lacks is caught with those that are not positive.
  task automatic read_parameters(input string path);
    int channel, count, line_number;
    string line, name, equals, first_text, second_text, rest;
    real first, second;
    bit first_ok, second_ok;

    k_v_per_us = -1.0;
    ramp_max_v = -1.0;
    gm_us = -1.0;
    i_tail_na = -1.0;
    c_h_pf = -1.0;
    preset_v = -1.0;
    vh_min_v = -1.0;
    vh_max_v = -1.0;
    kv_mhz_per_v = -1.0;
    osc_duty = -1.0;
    osc_start_us = -1.0;

    channel = $fopen(path, "r");
    if (channel == 0) $fatal(1, "parameter file %s cannot be read", path);
    line_number = 0;
    while (!$feof(channel)) begin
      line = "";
      if ($fgets(line, channel) == 0) break;
      line_number++;
      name = "";
      count = $sscanf(line, "%s", name);
      if (count < 1 || name.substr(0, 0) == "#") continue;
      count = $sscanf(line, "%s %s %s %s %s", name, equals, first_text, second_text, rest);
      first_ok = 0;
      second_ok = 1;
      if (count >= 3) read_number(first_text, first, first_ok);
      if (count == 4) read_number(second_text, second, second_ok);
      if (equals != "=" || count < 3 || count > 4 || !first_ok || !second_ok)
        $fatal(1, "line %0d of %s is not \"name = value\" or \"name = value value\": %s", line_number, path, line);
      if (name == "ready") begin
        if (count != 4) $fatal(1, "line %0d of %s needs \"ready = t_us gain\"", line_number, path);
        if (ready_t_us.size() > 0 && first <= ready_t_us[ready_t_us.size()-1])
          $fatal(1, "line %0d of %s: ready points not in rising time", line_number, path);
        ready_t_us.push_back(first);
        ready_gain.push_back(second);
      end else if (name == "offset") begin
        if (count != 4) $fatal(1, "line %0d of %s needs \"offset = t_us na\"", line_number, path);
        if (offset_t_us.size() > 0 && first <= offset_t_us[offset_t_us.size()-1])
          $fatal(1, "line %0d of %s: offset points not in rising time", line_number, path);
        offset_t_us.push_back(first);
        offset_na.push_back(second);
      end else if (name == "osc_edge") begin
        if (count != 3) $fatal(1, "line %0d of %s needs \"osc_edge = t_us\"", line_number, path);
        if (osc_edges_us.size() > 0 && first <= osc_edges_us[osc_edges_us.size()-1])
          $fatal(1, "line %0d of %s: clock edges not in rising time", line_number, path);
        osc_edges_us.push_back(first);
      end else if (name == "pull") begin
        if (count != 4) $fatal(1, "line %0d of %s needs \"pull = t_us v\"", line_number, path);
        if (pull_t_us.size() > 0 && first <= pull_t_us[pull_t_us.size()-1])
          $fatal(1, "line %0d of %s: pull points not in rising time", line_number, path);
        pull_t_us.push_back(first);
        pull_v.push_back(second);
      end else if (name == "preset") begin
        if (count != 4) $fatal(1, "line %0d of %s needs \"preset = t_us vh\"", line_number, path);
        if (preset_t_us.size() > 0 && first <= preset_t_us[preset_t_us.size()-1])
          $fatal(1, "line %0d of %s: preset points not in rising time", line_number, path);
        preset_t_us.push_back(first);
        preset_vh.push_back(second);
      end else if (name == "vco") begin
        if (count != 4) $fatal(1, "line %0d of %s needs \"vco = vh f\"", line_number, path);
        if (table_vh.size() > 0 && first <= table_vh[table_vh.size()-1])
          $fatal(1, "line %0d of %s: VCO table not in rising Vh", line_number, path);
        if (second <= 0.0) $fatal(1, "line %0d of %s: VCO frequency not positive", line_number, path);
        table_vh.push_back(first);
        table_f.push_back(second);
      end else begin
        if (count != 3) $fatal(1, "line %0d of %s has more than one value", line_number, path);
        if (name == "k_v_per_us") k_v_per_us = first;
        else if (name == "ramp_max_v") ramp_max_v = first;
        else if (name == "gm_us") gm_us = first;
        else if (name == "i_tail_na") i_tail_na = first;
        else if (name == "c_h_pf") c_h_pf = first;
        else if (name == "preset_v") preset_v = first;
        else if (name == "vh_min_v") vh_min_v = first;
        else if (name == "vh_max_v") vh_max_v = first;
        else if (name == "kv_mhz_per_v") kv_mhz_per_v = first;
        else if (name == "osc_duty") osc_duty = first;
        else if (name == "osc_start_us") osc_start_us = first;
        else $fatal(1, "line %0d of %s: unknown name %s", line_number, path, name);
      end
    end
    $fclose(channel);

    if (k_v_per_us <= 0.0) $fatal(1, "%s: k_v_per_us missing or not positive", path);
    if (ramp_max_v <= 0.0) $fatal(1, "%s: ramp_max_v missing or not positive", path);
    if (gm_us <= 0.0) $fatal(1, "%s: gm_us missing or not positive", path);
    if (i_tail_na <= 0.0) $fatal(1, "%s: i_tail_na missing or not positive", path);
    if (c_h_pf <= 0.0) $fatal(1, "%s: c_h_pf missing or not positive", path);
    if (preset_v <= 0.0) $fatal(1, "%s: preset_v missing or not positive", path);
    if (vh_min_v <= 0.0) $fatal(1, "%s: vh_min_v missing or not positive", path);
    if (vh_max_v <= vh_min_v) $fatal(1, "%s: vh_max_v missing or not above vh_min_v", path);
    if (kv_mhz_per_v <= 0.0) $fatal(1, "%s: kv_mhz_per_v missing or not positive", path);
    if (osc_duty <= 0.0 || osc_duty >= 1.0) $fatal(1, "%s: osc_duty missing or not between 0 and 1", path);
    if (osc_start_us <= 0.0) $fatal(1, "%s: osc_start_us missing or not positive", path);
    if (table_vh.size() < 2) $fatal(1, "%s holds fewer than two VCO points", path);
    if (preset_t_us.size() < 2) $fatal(1, "%s holds fewer than two preset points", path);
    if (pull_t_us.size() < 2) $fatal(1, "%s holds fewer than two pull points", path);
    if (ready_t_us.size() < 2) $fatal(1, "%s holds fewer than two ready points", path);
    if (offset_t_us.size() < 2) $fatal(1, "%s holds fewer than two offset points", path);
    if (osc_edges_us.size() < 4) $fatal(1, "%s holds fewer than four clock edges of the start", path);

    // The pull is the fall of the tail node. Isolated plates below vss then leak slowly back, which
    // plates above vss do not, so the curve is held at its lowest point from there on.
    for (int i = 1; i < pull_v.size(); i++)
      if (pull_v[i] > pull_v[i-1]) pull_v[i] = pull_v[i-1];
  endtask

  // VCO TABLE
  // Linear between points, and held at the end points outside the table.
  function automatic real vco_mhz(real vh);
    int last = table_vh.size() - 1;
    if (vh <= table_vh[0]) return table_f[0];
    if (vh >= table_vh[last]) return table_f[last];
    for (int i = 0; i < last; i++)
      if (vh <= table_vh[i+1])
        return table_f[i] + (table_f[i+1] - table_f[i]) * (vh - table_vh[i]) / (table_vh[i+1] - table_vh[i]);
    return table_f[last];
  endfunction

  // Vh at which the table gives a frequency, for a forced preset.
  function automatic real vco_vh(real f_mhz);
    for (int i = 0; i < table_vh.size() - 1; i++)
      if ((table_f[i] - f_mhz) * (table_f[i+1] - f_mhz) <= 0.0)
        return table_vh[i] + (f_mhz - table_f[i]) * (table_vh[i+1] - table_vh[i]) / (table_f[i+1] - table_f[i]);
    $fatal(1, "the VCO table does not reach %g MHz", f_mhz);
    return 0.0;
  endfunction

  // PRESET
  // The preset follows its power-up curve and then sits at its settled value.
  function automatic real preset_at(real t_us);
    int last = preset_t_us.size() - 1;
    if (forced_preset_mhz > 0.0) return preset_v;
    if (t_us <= preset_t_us[0]) return preset_vh[0];
    if (t_us > preset_t_us[last]) return preset_v;
    for (int i = 0; i < last; i++)
      if (t_us <= preset_t_us[i+1])
        return preset_vh[i] + (preset_vh[i+1] - preset_vh[i]) * (t_us - preset_t_us[i]) / (preset_t_us[i+1] - preset_t_us[i]);
    return preset_v;
  endfunction

  // CURVES AFTER INIT
  // Linear between points, and held at the end points outside them.
  localparam int PULL = 0, READY = 1, OFFSET = 2;

  function automatic real curve_time(int which, int i);
    return which == PULL ? pull_t_us[i] : (which == READY ? ready_t_us[i] : offset_t_us[i]);
  endfunction

  function automatic real curve_value(int which, int i);
    return which == PULL ? pull_v[i] : (which == READY ? ready_gain[i] : offset_na[i]);
  endfunction

  function automatic real curve(int which, real t_us);
    int last = (which == PULL ? pull_t_us.size() : (which == READY ? ready_t_us.size() : offset_t_us.size())) - 1;
    if (t_us <= curve_time(which, 0)) return curve_value(which, 0);
    if (t_us >= curve_time(which, last)) return curve_value(which, last);
    for (int i = 0; i < last; i++)
      if (t_us <= curve_time(which, i+1))
        return curve_value(which, i) + (curve_value(which, i+1) - curve_value(which, i)) *
               (t_us - curve_time(which, i)) / (curve_time(which, i+1) - curve_time(which, i));
    return curve_value(which, last);
  endfunction

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real clip(real value, real low, real high);
    return value < low ? low : (value > high ? high : value);
  endfunction

  // SEQUENCER
  logic osc = 1'b0;
  logic rst_n = 1'b1;  // falls at the first step, which resets the sequencer
  logic ref4 = 1'b0;
  logic init, loop_en, lock, hold;

  sequencer u_sequencer (
      .osc    (osc),
      .rst_n  (rst_n),
      .ref4   (ref4),
      .init   (init),
      .loop_en(loop_en),
      .lock   (lock),
      .hold   (hold)
  );

  // PHASE_GEN STATE
  bit ref_level, ref_late, ref_later;
  bit osc_level, osc_late, osc_later;
  bit refd, en1, started, oscd;
  bit valid, charged, oscin, stuck;
  bit chg1, chg2, window;

  // ANALOG STATE
  real ref_phase, osc_phase;  // cycles
  real v1, v2, v3, v4, vh;
  real t_ns;
  real ref_start_s;           // first reference edge
  real since_init_us;         // time since init fell

  // Latches and gates of phase_gen, after any change of their inputs.
  task automatic settle_logic();
    if (loop_en !== 1'b1) begin
      en1 = 0;
      started = 0;
      valid = 0;
    end else if (en1 && refd) started = 1;
    if (!started) oscd = 0;

    chg1 = en1 && refd && !oscd;
    chg2 = oscd && !refd;

    if (!refd) begin
      charged = 0;
      oscin = 0;
      stuck = 0;
    end else begin
      if (chg1) charged = 1;
      if (charged && oscd) oscin = 1;
      if (oscin && !oscd) stuck = 1;
    end
    window = refd && valid && !stuck;
  endtask

  task automatic reference_rise();
    if (refd) ref4 = !ref4;
    refd = !refd;
    en1 = loop_en === 1'b1;
    settle_logic();
  endtask

  task automatic oscillator_rise();
    if (started) oscd = !oscd;
    settle_logic();
  endtask

  // START OF THE CLOCK
  // While init holds Vh on the preset, OSC runs on the block run's edges, k cycles at the k-th edge.
  // Before the first edge the phase stays above -1/2, so no edge comes early.
  bit on_start_edges;

  function automatic real start_phase(real t_us);
    int last = osc_edges_us.size() - 1;
    real early;
    if (t_us < osc_edges_us[0]) begin
      early = (t_us - osc_edges_us[0]) / (osc_edges_us[1] - osc_edges_us[0]);
      return early > -0.5 ? early : -0.5;
    end
    for (int i = 0; i < last; i++)
      if (t_us < osc_edges_us[i+1])
        return i + (t_us - osc_edges_us[i]) / (osc_edges_us[i+1] - osc_edges_us[i]);
    return last;
  endfunction

  // RAMPS AND INTEGRATOR
  // One stretch of time with the switches standing still.
  task automatic advance(real seconds);
    real k = k_v_per_us * 1e6;
    real i_tail = i_tail_na * 1e-9;
    real gain, offset;
    if (chg1) v1 = clip(v1 + k * seconds, 0.0, ramp_max_v);
    if (chg2) v2 = clip(v2 + k * seconds, 0.0, ramp_max_v);
    if (window) begin
      gain = curve(READY, since_init_us);
      offset = curve(OFFSET, since_init_us) * 1e-9;
      vh = vh + seconds / (c_h_pf * 1e-12) * (gain * i_tail * $tanh(gm_us * 1e-6 * (v3 - v4) / i_tail) + offset);
      vh = clip(vh, vh_min_v, vh_max_v);
    end
  endtask

  // SHARES AND CLEARS
  // C1 = C3 and C2 = C4, so a share leaves both plates at their mean (beta = 1/2).
  task automatic share_and_clear();
    bit share1, share2, clear1, clear2;
    real mean;
    share1 = !refd && ref_late && started;
    share2 = !oscd && osc_late && started;
    clear1 = !started || !(refd || ref_level || ref_later);
    clear2 = !started || !(oscd || osc_level || osc_later);
    if (share1) begin
      mean = (v1 + v3) / 2.0;
      v1 = mean;
      v3 = mean;
      if (loop_en === 1'b1) valid = 1;
    end
    if (share2) begin
      mean = (v2 + v4) / 2.0;
      v2 = mean;
      v4 = mean;
    end
    if (clear1) v1 = 0.0;
    if (clear2) v2 = 0.0;
    if (init !== 1'b0) begin
      v3 = 0.0;
      v4 = 0.0;
    end
    settle_logic();
  endtask

  // CLOCK EDGES
  real clock_edges[MAX_EDGES];
  int clock_count = 0;
  int trace_channel = 0;

  task automatic record_clock_edge(real time_s);
    if (time_s < ref_start_s) return;
    if (clock_count == MAX_EDGES) $fatal(1, "more than %0d clock edges after the first reference edge", MAX_EDGES);
    clock_edges[clock_count] = time_s;
    if (trace_channel != 0) $fdisplay(trace_channel, "%.9e %.6f", time_s, vh);
    clock_count++;
  endtask

  // LOCK FIGURES
  // The rules of meas/lock_figures.tcl: lock from the first reference edge to the first clock edge after
  // which every period up to the last reference edge lies within 1% of the reference period, and the
  // locked error of the 10 clock periods from the first clock edge of the last 10 reference cycles.
  real lock_time_s, locked_error_pct, first_error_pct;
  bit locked;

  task automatic lock_figures(real first_edge, real last_edge, real window_start, real reference);
    int first = -1, last = -1, settled, from;
    for (int i = 0; i < clock_count; i++) begin
      if (clock_edges[i] >= first_edge && clock_edges[i] <= last_edge) begin
        if (first < 0) first = i;
        last = i;
      end
    end
    if (first < 0 || last - first < 1) $fatal(1, "fewer than two clock edges in the reference burst");
    settled = first;
    for (int i = first + 1; i <= last; i++)
      if (magnitude((clock_edges[i] - clock_edges[i-1]) / reference - 1.0) > 0.01) settled = i;
    locked = settled != last;
    lock_time_s = locked ? clock_edges[settled] - first_edge : last_edge - first_edge;

    from = -1;
    for (int i = 0; i < clock_count && from < 0; i++)
      if (clock_edges[i] >= window_start) from = i;
    if (from < 0 || from + 10 >= clock_count) $fatal(1, "fewer than 10 whole clock periods after %g s", window_start);
    locked_error_pct = (reference / ((clock_edges[from+10] - clock_edges[from]) / 10.0) - 1.0) * 100.0;

    // The first three periods show the preset alone.
    from = -1;
    for (int i = 0; i < clock_count && from < 0; i++)
      if (clock_edges[i] >= first_edge) from = i;
    first_error_pct = (reference / ((clock_edges[from+3] - clock_edges[from]) / 3.0) - 1.0) * 100.0;
  endtask

  // RUN
  initial begin
    real dt, fref, t_release, t_end, t_stop, loop_gain, enable_s, vh_enable, pull_step;
    real ref_before, osc_before, ref_fraction, osc_fraction, done;
    int reference_edges;
    real first_edge, last_edge, window_start;

    if (!$value$plusargs("params=%s", parameter_file)) $fatal(1, "no +params=FILE given");
    void'($value$plusargs("duty=%f", duty));
    void'($value$plusargs("wait_us=%f", wait_us));
    void'($value$plusargs("burst_us=%f", burst_us));
    void'($value$plusargs("preset_mhz=%f", forced_preset_mhz));
    void'($value$plusargs("trace=%s", trace_file));
    void'($value$plusargs("refd_start=%d", refd_start));
    if (refd_start != 0 && refd_start != 1) $fatal(1, "refd_start %0d is not 0 or 1", refd_start);
    refd = refd_start == 1;
    if (duty <= 0.0 || duty >= 1.0) $fatal(1, "duty %g is not between 0 and 1", duty);
    if (burst_us < 12.0) $fatal(1, "a reference burst of %g us is shorter than 12 periods", burst_us);
    read_parameters(parameter_file);
    // A forced preset is not the one the start edges were run on, so the clock then runs on the table
    // from osc_start_us.
    if (forced_preset_mhz > 0.0) preset_v = vco_vh(forced_preset_mhz);
    on_start_edges = forced_preset_mhz <= 0.0;
    if (trace_file != "") begin
      trace_channel = $fopen(trace_file, "w");
      if (trace_channel == 0) $fatal(1, "trace file %s cannot be written", trace_file);
    end

    dt = STEP_NS * 1e-9;
    fref = fref_mhz * 1e6;
    t_release = RELEASE_US * 1e-6;
    ref_start_s = t_release + wait_us * 1e-6;
    t_end = ref_start_s + burst_us * 1e-6;
    t_stop = t_end + 3e-6;  // room for the tenth locked period
    ref_phase = -fref * ref_start_s;
    osc_phase = on_start_edges ? start_phase(0.0) : -1e-9;
    vh = preset_at(0.0);
    v1 = 0.0;
    v2 = 0.0;
    v3 = 0.0;
    v4 = 0.0;
    reference_edges = 0;

    for (t_ns = 0.0; t_ns * 1e-9 < t_stop; t_ns += STEP_NS) begin
      rst_n = t_ns * 1e-9 >= t_release;
      if (init !== 1'b0) begin
        vh = preset_at(t_ns * 1e-3);
        enable_s = t_ns * 1e-9;
        vh_enable = vh;
        since_init_us = 0.0;
      end else begin
        since_init_us = (t_ns - enable_s * 1e9) * 1e-3;
        pull_step = curve(PULL, since_init_us) - curve(PULL, since_init_us - STEP_NS * 1e-3);
        v3 = v3 + pull_step;
        v4 = v4 + pull_step;
      end
      settle_logic();

      // REFERENCE AND OSCILLATOR PHASES
      ref_before = ref_phase;
      osc_before = osc_phase;
      ref_phase = ref_phase + fref * dt;
      if (on_start_edges && init !== 1'b0 && t_ns * 1e-3 < osc_edges_us[osc_edges_us.size()-1])
        osc_phase = start_phase(t_ns * 1e-3 + STEP_NS * 1e-3);
      else if (t_ns * 1e-3 >= osc_start_us) begin
        on_start_edges = 0;
        osc_phase = osc_phase + vco_mhz(vh) * 1e6 * dt;
      end
      ref_fraction = 2.0;
      osc_fraction = 2.0;
      if ($floor(ref_phase) > $floor(ref_before) && ref_phase >= 0.0) begin
        ref_fraction = ($floor(ref_phase) - ref_before) / (ref_phase - ref_before);
        if ((t_ns + ref_fraction * STEP_NS) * 1e-9 > t_end - dt / 2.0) ref_fraction = 2.0;
      end
      if ($floor(osc_phase) > $floor(osc_before))
        osc_fraction = ($floor(osc_phase) - osc_before) / (osc_phase - osc_before);

      // EDGES INSIDE THE STEP, IN ORDER
      done = 0.0;
      if (ref_fraction <= osc_fraction && ref_fraction <= 1.0) begin
        advance((ref_fraction - done) * dt);
        done = ref_fraction;
        reference_rise();
        reference_edges++;
      end
      if (osc_fraction <= 1.0) begin
        advance((osc_fraction - done) * dt);
        done = osc_fraction;
        record_clock_edge(t_ns * 1e-9 + osc_fraction * dt);
        oscillator_rise();
      end
      if (ref_fraction > osc_fraction && ref_fraction <= 1.0) begin
        advance((ref_fraction - done) * dt);
        done = ref_fraction;
        reference_rise();
        reference_edges++;
      end
      advance((1.0 - done) * dt);

      // LEVELS AT THE END OF THE STEP
      ref_later = ref_late;
      ref_late = ref_level;
      ref_level = ref_phase >= 0.0 && t_ns * 1e-9 < t_end && (ref_phase - $floor(ref_phase)) < duty;
      osc_later = osc_late;
      osc_late = osc_level;
      osc_level = (osc_phase - $floor(osc_phase)) < osc_duty;
      share_and_clear();
      osc = osc_level;
      #(STEP_NS);
    end

    // FIGURES
    first_edge = ref_start_s;
    last_edge = ref_start_s + (reference_edges - 1) / fref;
    window_start = last_edge - 10.0 / fref;
    lock_figures(first_edge, last_edge, window_start, 1.0 / fref);
    loop_gain = (gm_us * 1e-6 / fref / (c_h_pf * 1e-12)) * (k_v_per_us * 1e6 / fref) * kv_mhz_per_v * 1e6 / fref;
    if (!locked) $display("note: the clock is not within 1%% at the end of the reference burst");
    $display("lock_time_us = %.3f", lock_time_s * 1e6);
    $display("locked_error_pct = %.4f", magnitude(locked_error_pct));
    $display("locked_error_signed_pct = %.4f", locked_error_pct);
    $display("L = %.4f", loop_gain);
    $display("first_error_pct = %.3f", first_error_pct);
    $display("enable_us = %.3f", (enable_s - ref_start_s) * 1e6);
    $display("vh_enable_v = %.4f", vh_enable);
    $display("enable_mhz = %.4f", vco_mhz(vh_enable));
    $display("vh_end_v = %.4f", vh);
    $display("lock_flag = %0d", lock);
    if (trace_channel != 0) $fclose(trace_channel);
    $finish;
  end

endmodule
