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
  real c_h_pf;         // hold capacitor with the integrator's own wiring
  real preset_v;       // Vh while init is high
  real vh_min_v;       // range that the integrator can drive
  real vh_max_v;
  real c1_ff, c2_ff;   // plates with their switches, as seen between shares
  real c3_ff, c4_ff;   // the same with the integrator's input pair and wire
  real kv_mhz_per_v;   // |df/dVh| at 1 MHz
  real osc_duty;       // VCO high time over its period near 1 MHz
  real osc_start_us;   // first clock edge after power-up
  real vco_lag_us;     // VCO's phase behind f(Vh) per change of frequency, negative where it leads
  bit lag_given;
  real table_vh[$];    // VCO table, Vh in V
  real table_f[$];     // VCO table, f in MHz
  real cm_v[$];        // transconductor against input common mode
  real cm_gm_us[$];
  real cm_tail_na[$];

  // RUN SETTINGS
  real duty = 0.5;
  real wait_us = 4.0;
  real burst_us = 56.0;
  real fref_mhz = 1.0;
  real forced_preset_mhz = 0.0;
  string parameter_file;
  string trace_file = "";

  // A whole token that reads as one real number.
  task automatic read_number(input string text, output real value, output bit ok);
    string rest;
    ok = $sscanf(text, "%f%s", value, rest) == 1;
  endtask

  // PARAMETER FILE
  // Every line is "name = value" or a curve point "name = x y" or "name = x y z". Every figure starts
  // negative, so one that the file lacks is caught with those that are not positive.
  task automatic read_parameters(input string path);
    int channel, count, line_number, values;
    string line, name, equals, first_text, second_text, third_text, rest;
    real first, second, third;
    bit first_ok, second_ok, third_ok;

    k_v_per_us = -1.0;
    ramp_max_v = -1.0;
    c_h_pf = -1.0;
    preset_v = -1.0;
    vh_min_v = -1.0;
    vh_max_v = -1.0;
    c1_ff = -1.0;
    c2_ff = -1.0;
    c3_ff = -1.0;
    c4_ff = -1.0;
    kv_mhz_per_v = -1.0;
    osc_duty = -1.0;
    osc_start_us = -1.0;
    lag_given = 0;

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
      count = $sscanf(line, "%s %s %s %s %s %s", name, equals, first_text, second_text, third_text, rest);
      values = count - 2;
      first_ok = 0;
      second_ok = 1;
      third_ok = 1;
      if (values >= 1) read_number(first_text, first, first_ok);
      if (values >= 2) read_number(second_text, second, second_ok);
      if (values == 3) read_number(third_text, third, third_ok);
      if (equals != "=" || values < 1 || values > 3 || !first_ok || !second_ok || !third_ok)
        $fatal(1, "line %0d of %s is not \"name = value\" or a curve point: %s", line_number, path, line);
      if (name == "vco") begin
        if (values != 2) $fatal(1, "line %0d of %s needs \"vco = vh f\"", line_number, path);
        if (table_vh.size() > 0 && first <= table_vh[table_vh.size()-1])
          $fatal(1, "line %0d of %s: VCO table not in rising Vh", line_number, path);
        if (second <= 0.0) $fatal(1, "line %0d of %s: VCO frequency not positive", line_number, path);
        table_vh.push_back(first);
        table_f.push_back(second);
      end else if (name == "transconductor") begin
        if (values != 3) $fatal(1, "line %0d of %s needs \"transconductor = cm gm tail\"", line_number, path);
        if (cm_v.size() > 0 && first <= cm_v[cm_v.size()-1])
          $fatal(1, "line %0d of %s: transconductor points not in rising common mode", line_number, path);
        if (second <= 0.0 || third <= 0.0)
          $fatal(1, "line %0d of %s: gm or tail current not positive", line_number, path);
        cm_v.push_back(first);
        cm_gm_us.push_back(second);
        cm_tail_na.push_back(third);
      end else begin
        if (values != 1) $fatal(1, "line %0d of %s has more than one value", line_number, path);
        if (name == "k_v_per_us") k_v_per_us = first;
        else if (name == "ramp_max_v") ramp_max_v = first;
        else if (name == "c_h_pf") c_h_pf = first;
        else if (name == "preset_v") preset_v = first;
        else if (name == "vh_min_v") vh_min_v = first;
        else if (name == "vh_max_v") vh_max_v = first;
        else if (name == "c1_ff") c1_ff = first;
        else if (name == "c2_ff") c2_ff = first;
        else if (name == "c3_ff") c3_ff = first;
        else if (name == "c4_ff") c4_ff = first;
        else if (name == "kv_mhz_per_v") kv_mhz_per_v = first;
        else if (name == "osc_duty") osc_duty = first;
        else if (name == "osc_start_us") osc_start_us = first;
        else if (name == "vco_lag_us") begin
          vco_lag_us = first;
          lag_given = 1;
        end
        else $fatal(1, "line %0d of %s: unknown name %s", line_number, path, name);
      end
    end
    $fclose(channel);

    if (k_v_per_us <= 0.0) $fatal(1, "%s: k_v_per_us missing or not positive", path);
    if (ramp_max_v <= 0.0) $fatal(1, "%s: ramp_max_v missing or not positive", path);
    if (c_h_pf <= 0.0) $fatal(1, "%s: c_h_pf missing or not positive", path);
    if (preset_v <= 0.0) $fatal(1, "%s: preset_v missing or not positive", path);
    if (vh_min_v <= 0.0) $fatal(1, "%s: vh_min_v missing or not positive", path);
    if (vh_max_v <= vh_min_v) $fatal(1, "%s: vh_max_v missing or not above vh_min_v", path);
    if (c1_ff <= 0.0 || c2_ff <= 0.0 || c3_ff <= 0.0 || c4_ff <= 0.0)
      $fatal(1, "%s: a plate capacitance c1_ff to c4_ff missing or not positive", path);
    if (kv_mhz_per_v <= 0.0) $fatal(1, "%s: kv_mhz_per_v missing or not positive", path);
    if (osc_duty <= 0.0 || osc_duty >= 1.0) $fatal(1, "%s: osc_duty missing or not between 0 and 1", path);
    if (osc_start_us <= 0.0) $fatal(1, "%s: osc_start_us missing or not positive", path);
    if (!lag_given || vco_lag_us < -2.0 || vco_lag_us > 2.0)
      $fatal(1, "%s: vco_lag_us missing or beyond 2 us", path);
    if (table_vh.size() < 2) $fatal(1, "%s holds fewer than two VCO points", path);
    if (cm_v.size() < 2) $fatal(1, "%s holds fewer than two transconductor points", path);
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

  // TRANSCONDUCTOR
  // gm and the tail current at a common mode, linear between points and held at the end points.
  function automatic real transconductor_at(real cm, bit tail);
    int last = cm_v.size() - 1;
    real low, high;
    if (cm <= cm_v[0]) return tail ? cm_tail_na[0] : cm_gm_us[0];
    if (cm >= cm_v[last]) return tail ? cm_tail_na[last] : cm_gm_us[last];
    for (int i = 0; i < last; i++)
      if (cm <= cm_v[i+1]) begin
        low = tail ? cm_tail_na[i] : cm_gm_us[i];
        high = tail ? cm_tail_na[i+1] : cm_gm_us[i+1];
        return low + (high - low) * (cm - cm_v[i]) / (cm_v[i+1] - cm_v[i]);
      end
    return tail ? cm_tail_na[last] : cm_gm_us[last];
  endfunction

  // Loop gain per frame at a common mode of V3 and V4.
  function automatic real loop_gain_at(real cm);
    real fref = fref_mhz * 1e6;
    return (transconductor_at(cm, 0) * 1e-6 / fref / (c_h_pf * 1e-12)) * (k_v_per_us * 1e6 / fref) *
           kv_mhz_per_v * 1e6 / fref;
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
  bit refd, started, oscd, oscd_rise, oscd_fall, polarity, half;
  bit frame, pair, shared1, shared2;
  bit pulsed1, pulsed2, sampled3, sampled4, charged, oscin, stuck;
  bit chg1, chg2, window;
  logic hold_before = 1'b0;

  // ANALOG STATE
  real ref_phase, osc_phase;  // cycles
  real f_osc_mhz;             // f(Vh) at the last step
  real v1, v2, v3, v4, vh;
  real t_ns;
  real ref_start_s;           // first reference edge

  // Latches and gates of phase_gen, after any change of their inputs. The reference divider is reset
  // while rst_n is low, and the frame logic while the loop is off.
  function automatic bit ready();
    return frame == pair;
  endfunction

  task automatic settle_logic();
    if (rst_n !== 1'b1) begin
      half = 0;
      ref4 = 0;
    end
    if (loop_en !== 1'b1) begin
      refd = 0;
      frame = 0;
      pair = 0;
      shared1 = 1;
      shared2 = 1;
      started = 0;
      sampled3 = 0;
      sampled4 = 0;
    end else if (refd) started = 1;
    if (!started) begin
      oscd_rise = 0;
      oscd_fall = 0;
    end
    oscd = oscd_rise || oscd_fall;
    if (refd) shared1 = 0;
    if (oscd) shared2 = 0;

    chg1 = refd && !oscd;
    chg2 = oscd && !refd;
    if (refd) pulsed1 = 1;
    if (oscd) pulsed2 = 1;

    if (!refd) begin
      charged = 0;
      oscin = 0;
      stuck = 0;
    end else begin
      if (chg1) charged = 1;
      if (charged && oscd) oscin = 1;
      if (oscin && !oscd) stuck = 1;
    end
    window = refd && sampled3 && sampled4 && !stuck;
  endtask

  // A frame starts on a REF rise once the oscillator pulse of the last frame has ended and C2 has
  // shared it.
  task automatic reference_rise();
    bit refd_next;
    if (rst_n === 1'b1) begin
      if (half) ref4 = !ref4;
      half = !half;
    end
    refd_next = loop_en === 1'b1 && !refd && ready() && shared2;
    if (refd_next) frame = !frame;
    refd = refd_next;
    settle_logic();
  endtask

  // The oscillator pulse is one OSC period from the first OSC edge, rise or fall, of a frame that has
  // none. polarity remembers which edge it began on.
  task automatic oscillator_edge(bit rising);
    bit next;
    if (started) begin
      if (rising) begin
        next = !oscd_rise && !oscd_fall && !ready();
        if (oscd_rise && !next) pair = !pair;
        if (next && !oscd_rise) polarity = 0;
        oscd_rise = next;
      end else begin
        next = !oscd_fall && !oscd_rise && !ready();
        if (oscd_fall && !next) pair = !pair;
        if (next && !oscd_fall) polarity = 1;
        oscd_fall = next;
      end
    end
    settle_logic();
  endtask

  // RAMPS AND INTEGRATOR
  // One stretch of time with the switches standing still. The transconductor takes gm and its tail
  // at the common mode of V3 and V4.
  task automatic advance(real seconds);
    real k = k_v_per_us * 1e6;
    real cm, gm, i_tail;
    if (chg1) v1 = clip(v1 + k * seconds, 0.0, ramp_max_v);
    if (chg2) v2 = clip(v2 + k * seconds, 0.0, ramp_max_v);
    if (window) begin
      cm = (v3 + v4) / 2.0;
      gm = transconductor_at(cm, 0) * 1e-6;
      i_tail = transconductor_at(cm, 1) * 1e-9;
      vh = vh + seconds / (c_h_pf * 1e-12) * i_tail * $tanh(gm * (v3 - v4) / i_tail);
      vh = clip(vh, vh_min_v, vh_max_v);
    end
  endtask

  // SHARES AND CLEARS
  // A share leaves both plates at their charge-weighted mean, with the plates' own capacitances. A plate
  // holds a sample once it has shared a capacitor that was open to its pulse, so a share of C2 before the
  // first oscillator pulse does not count.
  task automatic share_and_clear();
    bit share1, share2, clear1, clear2;
    real mean;
    share1 = !refd && ref_late && !shared1;
    share2 = !oscd && osc_late && !shared2;
    clear1 = !started || !(refd || ref_level || ref_later);
    clear2 = !started || !(oscd || (osc_level ^ polarity) || osc_later);
    if (share1) begin
      mean = (c1_ff * v1 + c3_ff * v3) / (c1_ff + c3_ff);
      v1 = mean;
      v3 = mean;
      if (pulsed1) sampled3 = 1;
    end
    if (share2) begin
      mean = (c2_ff * v2 + c4_ff * v4) / (c2_ff + c4_ff);
      v2 = mean;
      v4 = mean;
      if (pulsed2) sampled4 = 1;
    end
    if (clear1) begin
      v1 = 0.0;
      pulsed1 = 0;
      shared1 = 1;
    end
    if (clear2) begin
      v2 = 0.0;
      pulsed2 = 0;
      shared2 = 1;
    end

    // C3 and C4 are cleared by init alone. A return from hold keeps their voltages, and the window
    // waits for new samples.
    if (init !== 1'b0) begin
      v3 = 0.0;
      v4 = 0.0;
      sampled3 = 0;
      sampled4 = 0;
    end else if (hold_before === 1'b1 && hold === 1'b0) begin
      sampled3 = 0;
      sampled4 = 0;
    end
    hold_before = hold;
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
  // locked error of the last 10 whole clock periods of the run.
  real lock_time_s, locked_error_pct, first_error_pct;
  bit locked;

  task automatic lock_figures(real first_edge, real last_edge, real reference);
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

    if (clock_count < 11) $fatal(1, "fewer than 11 clock edges after the first reference edge");
    from = clock_count - 11;
    locked_error_pct = (reference / ((clock_edges[from+10] - clock_edges[from]) / 10.0) - 1.0) * 100.0;

    // The first three periods show the preset alone.
    first_error_pct = (reference / ((clock_edges[first+3] - clock_edges[first]) / 3.0) - 1.0) * 100.0;
  endtask

  // RUN
  initial begin
    real dt, fref, t_release, t_end, cm, loop_gain, loop_low, loop_high, enable_s;
    real ref_before, osc_before, ref_fraction, osc_fraction, done;
    bit osc_rising;
    int reference_edges;
    real first_edge, last_edge;

    if (!$value$plusargs("params=%s", parameter_file)) $fatal(1, "no +params=FILE given");
    void'($value$plusargs("duty=%f", duty));
    void'($value$plusargs("wait_us=%f", wait_us));
    void'($value$plusargs("burst_us=%f", burst_us));
    void'($value$plusargs("preset_mhz=%f", forced_preset_mhz));
    void'($value$plusargs("trace=%s", trace_file));
    if (duty <= 0.0 || duty >= 1.0) $fatal(1, "duty %g is not between 0 and 1", duty);
    if (burst_us < 12.0) $fatal(1, "a reference burst of %g us is shorter than 12 periods", burst_us);
    read_parameters(parameter_file);
    if (forced_preset_mhz > 0.0) preset_v = vco_vh(forced_preset_mhz);
    if (trace_file != "") begin
      trace_channel = $fopen(trace_file, "w");
      if (trace_channel == 0) $fatal(1, "trace file %s cannot be written", trace_file);
    end

    dt = STEP_NS * 1e-9;
    fref = fref_mhz * 1e6;
    t_release = RELEASE_US * 1e-6;
    ref_start_s = t_release + wait_us * 1e-6;
    t_end = ref_start_s + burst_us * 1e-6;
    ref_phase = -fref * ref_start_s;
    osc_phase = -1e-9;
    vh = preset_v;
    f_osc_mhz = vco_mhz(vh);
    enable_s = -1.0;
    v1 = 0.0;
    v2 = 0.0;
    v3 = 0.0;
    v4 = 0.0;
    reference_edges = 0;

    // The run ends with the burst, which leaves 10 whole clock periods before it at any locked frequency.
    for (t_ns = 0.0; t_ns * 1e-9 < t_end; t_ns += STEP_NS) begin
      rst_n = t_ns * 1e-9 >= t_release;
      if (init !== 1'b0) vh = preset_v;
      else if (enable_s < 0.0) enable_s = t_ns * 1e-9;
      settle_logic();

      // REFERENCE AND OSCILLATOR PHASES
      // The clock starts at osc_start_us and runs at f(Vh), with its phase set back by the lag times
      // each change of f(Vh). For changes slower than the lag that is a first-order response, and a
      // negative lag puts the phase ahead.
      ref_before = ref_phase;
      osc_before = osc_phase;
      ref_phase = ref_phase + fref * dt;
      if (t_ns * 1e-3 >= osc_start_us)
        osc_phase = osc_phase + vco_mhz(vh) * 1e6 * dt - vco_lag_us * (vco_mhz(vh) - f_osc_mhz);
      f_osc_mhz = vco_mhz(vh);
      ref_fraction = 2.0;
      osc_fraction = 2.0;
      if ($floor(ref_phase) > $floor(ref_before) && ref_phase >= 0.0) begin
        ref_fraction = ($floor(ref_phase) - ref_before) / (ref_phase - ref_before);
        if ((t_ns + ref_fraction * STEP_NS) * 1e-9 > t_end - dt / 2.0) ref_fraction = 2.0;
      end
      osc_rising = 1;
      if ($floor(osc_phase) > $floor(osc_before))
        osc_fraction = ($floor(osc_phase) - osc_before) / (osc_phase - osc_before);
      else if ($floor(osc_phase - osc_duty) > $floor(osc_before - osc_duty) && t_ns * 1e-3 >= osc_start_us) begin
        osc_fraction = ($floor(osc_phase - osc_duty) - (osc_before - osc_duty)) / (osc_phase - osc_before);
        osc_rising = 0;
      end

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
        if (osc_rising) record_clock_edge(t_ns * 1e-9 + osc_fraction * dt);
        oscillator_edge(osc_rising);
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
      osc_late = osc_level ^ polarity;
      osc_level = t_ns * 1e-3 >= osc_start_us && (osc_phase - $floor(osc_phase)) < osc_duty;
      share_and_clear();
      osc = osc_level;
      #(STEP_NS);
    end

    // FIGURES
    // L at the middle of the range that V3 and V4 can hold in lock, and its ends over that range.
    if (enable_s < 0.0) $fatal(1, "the loop was never enabled");
    first_edge = ref_start_s;
    last_edge = ref_start_s + (reference_edges - 1) / fref;
    lock_figures(first_edge, last_edge, 1.0 / fref);
    loop_gain = loop_gain_at(k_v_per_us / fref_mhz / 2.0);
    loop_low = loop_gain;
    loop_high = loop_gain;
    for (int i = 0; i <= 20; i++) begin
      cm = i * k_v_per_us / fref_mhz / 20.0;
      if (loop_gain_at(cm) < loop_low) loop_low = loop_gain_at(cm);
      if (loop_gain_at(cm) > loop_high) loop_high = loop_gain_at(cm);
    end
    if (!locked) $display("note: the clock is not within 1%% at the end of the reference burst");
    $display("lock_time_us = %.3f", lock_time_s * 1e6);
    $display("lock_time_enable_us = %.3f", (lock_time_s + ref_start_s - enable_s) * 1e6);
    $display("locked_error_pct = %.4f", magnitude(locked_error_pct));
    $display("locked_error_signed_pct = %.4f", locked_error_pct);
    $display("L = %.4f", loop_gain);
    $display("L_low = %.4f", loop_low);
    $display("L_high = %.4f", loop_high);
    $display("gm_us = %.4f", transconductor_at(k_v_per_us / fref_mhz / 2.0, 0));
    $display("i_tail_na = %.3f", transconductor_at(k_v_per_us / fref_mhz / 2.0, 1));
    $display("beta = %.4f", c1_ff / (c1_ff + c3_ff));
    $display("first_error_pct = %.3f", first_error_pct);
    $display("enable_us = %.3f", (enable_s - ref_start_s) * 1e6);
    $display("vh_enable_v = %.4f", preset_v);
    $display("enable_mhz = %.4f", vco_mhz(preset_v));
    $display("vh_end_v = %.4f", vh);
    $display("lock_flag = %0d", lock);
    if (trace_channel != 0) $fclose(trace_channel);
    $finish;
  end

endmodule
