// Sequencer with one input and one output vector, as d_cosim needs after vlnggen reorders ports.

module sequencer_cosim (
    input  logic [2:0] in_vector,
    output logic [3:0] out_vector
);

  sequencer core (
      .osc    (in_vector[2]),
      .rst_n  (in_vector[1]),
      .ref4   (in_vector[0]),
      .init   (out_vector[3]),
      .loop_en(out_vector[2]),
      .lock   (out_vector[1]),
      .hold   (out_vector[0])
  );

endmodule
