// Start-up sequencer of peatagclock: enables the loop, flags lock and freezes the hold capacitor.

module sequencer #(
    parameter int unsigned CHANGES_TO_TRACK = 2,
    parameter int unsigned LOCK_CHANGES = 8,
    parameter int unsigned LOCK_CYCLES = 16,
    parameter int unsigned LOSS_CYCLES = 8
) (
    input  logic osc,
    input  logic rst_n,
    input  logic ref4,
    output logic init,
    output logic loop_en,
    output logic lock,
    output logic hold
);

  logic [2:0] ref4_sync;
  logic [1:0] warm_up;
  logic [2:0] changes;
  logic [4:0] cycles;
  logic [3:0] quiet;
  logic       change;
  logic       lost;

  // SYNCHRONISER AND CHANGE DETECTOR
  // Changes count only once the two synchroniser stages and the previous value hold ref4 samples.
  always_ff @(posedge osc or negedge rst_n) begin
    if (!rst_n) begin
      ref4_sync <= '0;
      warm_up   <= '0;
    end else begin
      ref4_sync <= {ref4_sync[1:0], ref4};
      if (warm_up != 2'd3) warm_up <= warm_up + 2'd1;
    end
  end

  assign change = (warm_up == 2'd3) && (ref4_sync[2] != ref4_sync[1]);
  assign lost   = !change && (quiet == 4'(LOSS_CYCLES - 1));

  // COUNTERS
  always_ff @(posedge osc or negedge rst_n) begin
    if (!rst_n) begin
      quiet  <= '0;
      cycles <= '0;
    end else begin
      if (change) quiet <= '0;
      else if (quiet != 4'(LOSS_CYCLES)) quiet <= quiet + 4'd1;

      if (change && (loop_en ? changes == 3'(LOCK_CHANGES - 1) : changes == 3'(CHANGES_TO_TRACK - 1)))
        cycles <= '0;
      else if (cycles != '1) cycles <= cycles + 5'd1;
    end
  end

  // STATE AND OUTPUTS
  // The window check compares cycles + 1, the OSC cycles between its first and last change.
  always_ff @(posedge osc or negedge rst_n) begin
    if (!rst_n) begin
      init    <= 1'b1;
      loop_en <= 1'b0;
      hold    <= 1'b0;
      lock    <= 1'b0;
      changes <= '0;
    end else if (loop_en) begin
      if (lost) begin
        loop_en <= 1'b0;
        hold    <= 1'b1;
        changes <= '0;
      end else if (change) begin
        if (changes == 3'(LOCK_CHANGES - 1)) begin
          lock    <= (cycles >= 5'(LOCK_CYCLES - 2)) && (cycles <= 5'(LOCK_CYCLES));
          changes <= '0;
        end else begin
          changes <= changes + 3'd1;
        end
      end
    end else begin
      if (lost) begin
        changes <= '0;
      end else if (change) begin
        if (changes == 3'(CHANGES_TO_TRACK - 1)) begin
          init    <= 1'b0;
          hold    <= 1'b0;
          loop_en <= 1'b1;
          lock    <= 1'b0;  // the clock may have drifted in HOLD
          changes <= '0;
        end else begin
          changes <= changes + 3'd1;
        end
      end
    end
  end

endmodule
