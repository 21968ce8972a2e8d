`timescale 1ns / 1ps

module sequencer_reset_tb;

  logic osc = 1'b0;
  logic rst_n;
  logic ref_in = 1'b0;
  logic refd = 1'b0;
  logic ref4 = 1'b0;
  logic init, loop_en, lock, hold;

  real osc_period = 1000.0;
  bit osc_running = 1'b1;
  bit reference_running = 1'b0;
  bit checking = 1'b0;
  int samples = 0;
  int unknown_outputs = 0;

  sequencer dut (
      .osc    (osc),
      .rst_n  (rst_n),
      .ref4   (ref4),
      .init   (init),
      .loop_en(loop_en),
      .lock   (lock),
      .hold   (hold)
  );

  // SOURCES
  always begin
    #(osc_period / 2.0);
    if (osc_running) osc = !osc;
  end

  always begin
    wait (reference_running);
    #500.0 ref_in = 1'b1;
    #500.0 ref_in = 1'b0;
  end

  always @(posedge ref_in) refd <= !refd;
  always @(negedge refd) ref4 <= !ref4;

  // UNKNOWN OUTPUTS
  // Every OSC edge from the assertion of rst_n on, both edges, each output on its own.
  always @(osc) begin : sample
    logic [3:0] outputs;
    outputs = {init, loop_en, lock, hold};
    if (checking) begin
      samples++;
      for (int output_index = 0; output_index < 4; output_index++)
        if ($isunknown(outputs[output_index])) unknown_outputs++;
    end
  end

  // One power-up: rst_n unknown, then low, then released at an offset from an OSC rising
  // edge (0 releases on the edge itself), and 40 us of running after it.
  task automatic power_up(input string name, input real release_offset, input bit ref4_level,
                          input bit with_reference, input bit osc_late);
    int unknown_before;
    unknown_before = unknown_outputs;
    checking = 1'b0;
    reference_running = 1'b0;
    rst_n = 1'bx;
    ref4 = ref4_level;
    osc_running = !osc_late;
    #(3.0 * osc_period + 123.0);
    rst_n = 1'b0;
    checking = 1'b1;
    reference_running = with_reference;
    #(5000.0);
    osc_running = 1'b1;
    @(posedge osc);
    #(release_offset) rst_n = 1'b1;
    #(40000.0);
    $display("power-up %s: %0d unknown output samples", name, unknown_outputs - unknown_before);
  endtask

  initial begin
    power_up("release between edges, ref4 low", 300.0, 1'b0, 1'b0, 1'b0);
    power_up("release between edges, ref4 high", 300.0, 1'b1, 1'b0, 1'b0);
    power_up("release on an OSC edge", 0.0, 1'b0, 1'b0, 1'b0);
    power_up("release 1 ps after an OSC edge", 0.001, 1'b1, 1'b0, 1'b0);
    power_up("release inside a running reference", 700.0, 1'b0, 1'b1, 1'b0);
    power_up("release on an OSC edge inside a running reference", 0.0, 1'b1, 1'b1, 1'b0);
    power_up("OSC still while rst_n is low", 300.0, 1'b0, 1'b1, 1'b1);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
