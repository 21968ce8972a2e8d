`timescale 1ns / 1ps

module sequencer_tb;

  localparam real REF_PERIOD = 1000.0;

  typedef enum int {
    STOP_LOW,
    STOP_HIGH,
    STOP_MID
  } stop_t;

  logic osc = 1'b0;
  logic rst_n;
  logic ref_in = 1'b0;
  logic half = 1'b0;
  logic ref4 = 1'b0;
  logic init, loop_en, lock, hold;

  real osc_period = 1000.0;
  int failures = 0;
  int case_failures;
  string case_name;

  sequencer dut (
      .osc    (osc),
      .rst_n  (rst_n),
      .ref4   (ref4),
      .init   (init),
      .loop_en(loop_en),
      .lock   (lock),
      .hold   (hold)
  );

  // OSC SOURCE
  always begin
    #(osc_period / 2.0) osc = 1'b1;
    #(osc_period / 2.0) osc = 1'b0;
  end

  // REFERENCE DIVIDER
  // As in phase_gen: half toggles on each REF rise and ref4 on each fall of half. Neither
  // flip-flop is reset, so ref4 keeps its level across a stop and a reset.
  always @(posedge ref_in) half <= !half;
  always @(negedge half) ref4 <= !ref4;

  // EVENT RECORD
  // OSC rising edges are numbered, and each ref4 change keeps the number of the last
  // edge before it, so the edges after a change are those the synchroniser has seen.
  int osc_edges = 0;
  int change_edges[$];
  int changes = 0;
  int ref_rises = 0;
  realtime last_rise;
  realtime last_change;
  int frame_length = 0;
  real frame_periods[2];
  bit reference_running = 1'b0;

  always @(posedge osc) osc_edges++;

  always @(ref4) begin
    change_edges.push_back(osc_edges);
    changes++;
    last_change = $realtime;
  end

  function automatic int edges_after(input int change);
    return osc_edges - change_edges[change-1];
  endfunction

  function automatic bit changed_edges_ago(input int fewest, input int most);
    for (int change = changes; change > 0 && change > changes - 4; change--)
      if (edges_after(change) >= fewest && edges_after(change) <= most) return 1'b1;
    return 1'b0;
  endfunction

  // The loop's correction of the VCO lands once a frame, so the period steps at each frame start.
  always @(posedge ref_in) begin
    if (frame_length != 0 && ref_rises % frame_length == 0)
      osc_period = frame_periods[(ref_rises/frame_length)%2];
    ref_rises++;
    last_rise = $realtime;
  end

  // CHECKS
  task automatic fail(input string what);
    failures++;
    case_failures++;
    $display("FAIL %s at %0.3f us: %s (init %b loop_en %b lock %b hold %b)", case_name,
             $realtime / 1000.0, what, init, loop_en, lock, hold);
  endtask

  // Outputs of RESET and WAIT_REF; lock is checked on its own in TRACK and HOLD.
  function automatic bit in_wait_ref();
    return init === 1'b1 && loop_en === 1'b0 && hold === 1'b0 && lock === 1'b0;
  endfunction

  function automatic bit in_track();
    return init === 1'b0 && loop_en === 1'b1 && hold === 1'b0;
  endfunction

  function automatic bit in_hold();
    return init === 1'b0 && loop_en === 1'b0 && hold === 1'b1;
  endfunction

  // STATE TABLE MONITOR
  // Outputs are sampled on OSC falling edges, half a period after the logic moved. The
  // two synchroniser stages and the state register put every decision on the 3rd OSC
  // edge after the ref4 change that makes it, and HOLD 8 cycles after the last change
  // was seen, on the 11th edge.
  logic was_loop_en = 1'b0;
  logic was_hold = 1'b0;
  logic was_lock = 1'b0;

  always @(negedge osc) begin
    if (!rst_n && !in_wait_ref()) fail("outputs of RESET expected while rst_n is low");
    if (init === 1'b1 && (loop_en !== 1'b0 || hold !== 1'b0 || lock !== 1'b0))
      fail("init asserted beside loop_en, hold or lock");
    if (loop_en === 1'b1 && hold !== 1'b0) fail("loop_en and hold asserted together");
    if (rst_n && loop_en === 1'b1 && was_loop_en === 1'b0 && !changed_edges_ago(3, 3))
      fail("TRACK entered other than 3 OSC edges after a change of ref4");
    if (rst_n && hold === 1'b1 && was_hold === 1'b0 &&
        !(changes > 0 && edges_after(changes) == 11))
      fail("HOLD entered other than 8 OSC cycles after the last change of ref4");
    if (rst_n && lock !== was_lock && !changed_edges_ago(3, 3))
      fail("lock moved other than 3 OSC edges after a change of ref4");
    was_loop_en = loop_en;
    was_hold = hold;
    was_lock = lock;
  end

  task automatic wait_edges(input int count);
    repeat (count) @(negedge osc);
  endtask

  task automatic await_change(input int change);
    while (changes < change) @(negedge osc);
  endtask

  task automatic expect_wait_ref_for(input int edges, input string what);
    repeat (edges) begin
      @(negedge osc);
      if (!in_wait_ref()) begin
        fail({what, ": outputs of WAIT_REF expected"});
        return;
      end
    end
  endtask

  // TRACK on the given count of changes from now, not sooner.
  int decision_base;

  task automatic expect_track_after_changes(input int count, input string what);
    int first;
    first = changes;
    for (int change = first + 1; change <= first + count; change++) begin
      await_change(change);
      if (in_track()) begin
        fail($sformatf("%s: TRACK before change %0d of ref4", what, count));
        return;
      end
    end
    while (edges_after(first + count) < 3 && !in_track()) @(negedge osc);
    if (!in_track()) fail({what, ": no TRACK 3 OSC edges after the change"});
    decision_base = first + count;
  endtask

  // lock is decided on the 8th change after TRACK, then on every 8th. A level of -1 is not checked.
  int window_count;

  task automatic expect_lock_decision(input int level, input string what);
    int decision;
    logic previous;
    decision = decision_base + 8;
    previous = lock;
    while (changes < decision) begin
      @(negedge osc);
      if (!in_track()) begin
        fail({what, ": left TRACK while the reference runs"});
        return;
      end
      if (lock !== previous && changes < decision) begin
        fail({what, ": lock moved between decisions"});
        return;
      end
    end
    while (edges_after(decision) < 3) @(negedge osc);
    if (level >= 0 && lock !== level[0]) fail($sformatf("%s: lock %b, not %0d", what, lock, level));
    window_count = change_edges[decision-1] - change_edges[decision_base-1];
    decision_base = decision;
  endtask

  // HOLD 11 OSC edges after the last change, once the reference has stopped.
  task automatic expect_hold_after_stop(input string what);
    wait (!reference_running);
    while (!in_hold() && edges_after(changes) < 11) begin
      @(negedge osc);
      if (!in_hold() && !in_track()) begin
        fail({what, ": outputs of TRACK expected before HOLD"});
        return;
      end
    end
    if (!in_hold()) fail({what, ": no HOLD 11 OSC edges after the last change of ref4"});
  endtask

  task automatic expect_steady(input bit track, input logic lock_level, input int edges,
                               input string what);
    repeat (edges) begin
      @(negedge osc);
      if (track ? !in_track() : !in_hold()) begin
        fail({what, track ? ": left TRACK" : ": left HOLD"});
        return;
      end
      if (lock !== lock_level) begin
        fail({what, ": lock changed"});
        return;
      end
    end
  endtask

  // SOURCES
  // REF stops low after whole periods, high on a rise that raises half, or low a third
  // of the way into the high time that follows a rise lowering half (ref4 changes).
  task automatic reference(input int rises, input real duty, input stop_t stop);
    int rise;
    bit opens;
    bit stopped;
    reference_running = 1'b1;
    ref_rises = 0;
    rise = 0;
    stopped = 1'b0;
    while (!stopped) begin
      rise++;
      opens = !half;
      ref_in = 1'b1;
      if (rise >= rises && stop == STOP_HIGH && opens) begin
        stopped = 1'b1;
      end else if (rise >= rises && stop == STOP_MID && !opens) begin
        #(0.3 * duty * REF_PERIOD) ref_in = 1'b0;
        stopped = 1'b1;
      end else begin
        #(duty * REF_PERIOD) ref_in = 1'b0;
        #((1.0 - duty) * REF_PERIOD);
        stopped = rise >= rises && stop == STOP_LOW;
      end
    end
    reference_running = 1'b0;
  endtask

  task automatic start_reference(input int rises, input real duty, input stop_t stop);
    fork
      reference(rises, duty, stop);
    join_none
    #0;
  endtask

  // Each case starts from reset with OSC running and rst_n released between OSC edges.
  // The reference starts 137 ns off the microsecond, so no ref4 change meets an OSC edge.
  task automatic begin_case(input string name, input real period);
    wait (!reference_running);
    case_name = name;
    case_failures = 0;
    frame_length = 0;
    osc_period = period;
    ref_in = 1'b0;
    @(posedge osc) #(0.2 * period) rst_n = 1'b0;
    wait_edges(4);
    #(0.3 * period) rst_n = 1'b1;
  endtask

  task automatic end_case(input string checked);
    $display("case %s: %s: %s", case_name, case_failures == 0 ? "pass" : "FAIL", checked);
  endtask

  // CASES
  task automatic case_wait_ref(input string name, input real wait_ns, input string checked);
    begin_case(name, 1000.0);
    fork
      #(wait_ns + 137.0);
      expect_wait_ref_for(int'(wait_ns / 1000.0) - 1, "wait for the reference");
    join
    start_reference(30, 0.5, STOP_LOW);
    expect_track_after_changes(2, "first reference");
    end_case(checked);
  endtask

  task automatic case_window(input int counts, input bit locks);
    begin_case($sformatf("lock_window_%0d", counts), 16000.0 / counts);
    #(8137.0);
    start_reference(44, 0.5, STOP_LOW);
    expect_track_after_changes(2, "start");
    expect_lock_decision(locks, "first decision");
    if (window_count != counts)
      fail($sformatf("stimulus gave %0d OSC edges over 8 changes", window_count));
    expect_lock_decision(locks, "second decision");
    end_case($sformatf("%0d OSC counts over 16 reference cycles give lock %0d", counts, locks));
  endtask

  task automatic case_osc_range(input string name, input real period, input string checked);
    begin_case(name, period);
    #(8137.0);
    start_reference(40, 0.5, STOP_LOW);
    expect_track_after_changes(2, "start");
    expect_lock_decision(0, "first decision");
    expect_lock_decision(0, "second decision");
    expect_hold_after_stop("stop");
    #(20000.0);
    start_reference(12, 0.5, STOP_LOW);
    expect_track_after_changes(2, "return");
    end_case(checked);
  endtask

  task automatic case_stop_and_return();
    begin_case("stop_and_return", 1000.0);
    #(8137.0);
    start_reference(24, 0.5, STOP_LOW);
    expect_track_after_changes(2, "start");
    expect_lock_decision(1, "lock");
    expect_hold_after_stop("first stop");
    if (lock !== 1'b1) fail("lock dropped in HOLD");
    expect_steady(1'b0, 1'b1, 20, "HOLD without reference");
    start_reference(24, 0.5, STOP_LOW);
    expect_track_after_changes(2, "return");
    if (lock !== 1'b0) fail("lock kept on the return to TRACK");
    expect_lock_decision(1, "lock after the return");
    expect_hold_after_stop("second stop");
    end_case("HOLD after 8 quiet OSC cycles with lock kept, TRACK after 2 changes with lock low until the next decision, twice");
  endtask

  // The clock drifts to 18 counts in HOLD, so lock stays low after the return until the
  // rule is met again.
  task automatic case_return_off_frequency();
    begin_case("return_off_frequency", 1000.0);
    #(8137.0);
    start_reference(24, 0.5, STOP_LOW);
    expect_track_after_changes(2, "start");
    expect_lock_decision(1, "lock");
    expect_hold_after_stop("stop");
    if (lock !== 1'b1) fail("lock dropped in HOLD");
    osc_period = 16000.0 / 18;
    expect_steady(1'b0, 1'b1, 20, "HOLD without reference");
    start_reference(60, 0.5, STOP_LOW);
    expect_track_after_changes(2, "return");
    if (lock !== 1'b0) fail("lock kept on the return to TRACK");
    expect_lock_decision(0, "decision at 18 counts");
    osc_period = 1000.0;
    expect_lock_decision(-1, "decision over the frequency step");
    expect_lock_decision(1, "decision at 16 counts");
    end_case("return at 18 OSC counts: lock low from the return, through a decision at 18 counts, high again at 16");
  endtask

  task automatic case_frames(input int length, input real duty);
    begin_case($sformatf("frames_of_%0d", length), 1000.0);
    #(8137.0);
    frame_periods[0] = 985.0;
    frame_periods[1] = 1015.0;
    frame_length = length;
    start_reference(40, duty, STOP_LOW);
    expect_track_after_changes(2, "start");
    expect_lock_decision(1, "lock");
    expect_lock_decision(1, "second decision");
    end_case($sformatf("OSC period steps 3%% at frames of %0d periods, duty %0.2f: lock on the 8th change",
                       length, duty));
  endtask

  task automatic case_stop_phase(input string name, input stop_t stop, input string checked);
    begin_case(name, 1000.0);
    #(8137.0);
    start_reference(24, 0.5, stop);
    expect_track_after_changes(2, "start");
    expect_lock_decision(1, "lock");
    wait (!reference_running);
    if ((stop == STOP_MID) != (last_change == last_rise) || ref_in !== (stop == STOP_HIGH))
      fail("the reference does not stop where the case needs it");
    expect_hold_after_stop("stop");
    if (lock !== 1'b1) fail("lock dropped in HOLD");
    expect_steady(1'b0, 1'b1, 20, "HOLD without reference");
    end_case(checked);
  endtask

  task automatic case_lock_lost();
    begin_case("lock_lost", 1000.0);
    #(8137.0);
    start_reference(60, 0.5, STOP_LOW);
    expect_track_after_changes(2, "start");
    expect_lock_decision(1, "lock");
    osc_period = 16000.0 / 18;
    expect_lock_decision(-1, "decision over the frequency step");
    expect_lock_decision(0, "decision at 18 counts");
    end_case("lock falls at the first decision wholly at 18 OSC counts");
  endtask

  task automatic case_reset_in_track();
    begin_case("reset_in_track", 1000.0);
    #(8137.0);
    start_reference(40, 0.5, STOP_LOW);
    expect_track_after_changes(2, "start");
    expect_lock_decision(1, "lock");
    @(negedge osc) #(250.0) rst_n = 1'b0;
    #(1.0);
    if (!in_wait_ref()) fail("outputs of RESET expected before the next OSC edge");
    wait (!reference_running);
    #(2000.0) rst_n = 1'b1;
    expect_wait_ref_for(5, "after reset");
    end_case("rst_n low in TRACK gives the outputs of RESET at once, WAIT_REF after it");
  endtask

  // ref4 is high when rst_n rises, and the synchroniser must not take its reset level
  // for a change: TRACK comes on the 2nd change after the release.
  task automatic case_release_in_reference();
    begin_case("release_in_reference", 400.0);
    rst_n = 1'b0;
    #(8137.0);
    start_reference(40, 0.5, STOP_LOW);
    while (ref4 !== 1'b1) @(negedge osc);
    @(posedge osc) #(0.3 * osc_period) rst_n = 1'b1;
    expect_track_after_changes(2, "release");
    end_case("rst_n rises with ref4 high in a running reference: TRACK on the 2nd change after it");
  endtask

  initial begin
    case_wait_ref("wait_ref_8us", 8000.0,
                  "rst_n 8 us before REF: WAIT_REF at every OSC edge, TRACK after 2 changes");
    case_wait_ref("wait_ref_1ms", 1.0e6,
                  "1 ms in WAIT_REF: init held, no HOLD, TRACK after 2 changes");
    case_window(14, 1'b0);
    case_window(15, 1'b1);
    case_window(16, 1'b1);
    case_window(17, 1'b1);
    case_window(18, 1'b0);
    case_osc_range("osc_0p5mhz", 2000.0,
                   "OSC at 0.5 MHz: TRACK, no false HOLD, no lock, HOLD on stop, TRACK on return");
    case_osc_range("osc_2p5mhz", 400.0,
                   "OSC at 2.5 MHz: TRACK, no false HOLD, no lock, HOLD on stop, TRACK on return");
    case_stop_and_return();
    case_return_off_frequency();
    case_frames(2, 0.38);
    case_frames(3, 0.63);
    case_stop_phase("stop_on_frame_start", STOP_HIGH,
                    "REF stops high on a rise that opens a reference pulse: HOLD 8 cycles after the change before");
    case_stop_phase("stop_mid_pulse", STOP_MID,
                    "REF stops low inside the pulse whose rise changed ref4: HOLD 8 cycles after that change");
    case_lock_lost();
    case_reset_in_track();
    case_release_in_reference();
    $display("cases = 18");
    $display("failures = %0d", failures);
    $finish;
  end

  // A case that waits for an edge that never comes ends the run without a count of failures.
  initial begin
    #(20.0e6);
    $display("bench stopped by its time limit in %s", case_name);
    $fatal(1);
  end

endmodule
