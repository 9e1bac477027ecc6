// ---------------------------------------------------------------------------
// crila_sequencer_cosim.v   Sequencer with vector ports for d_cosim
// ---------------------------------------------------------------------------
// vlnggen reorders separate ports, so the pins travel as one input vector and
// one output vector, listed most significant bit first in the d_cosim card.

module crila_sequencer_cosim (
  input  wire [5:0] pins_in,
  output wire [7:0] pins_out
);

  crila_sequencer sequencer (
    .clk       (pins_in[0]),
    .pd        (pins_in[1]),
    .dual      (pins_in[2]),
    .gain0     (pins_in[3]),
    .gain1     (pins_in[4]),
    .gain2     (pins_in[5]),
    .bias_en   (pins_out[7]),
    .cm_en     (pins_out[6]),
    .ready     (pins_out[5]),
    .bias_en_q (pins_out[4]),
    .cm_en_q   (pins_out[3]),
    .gainq2    (pins_out[2]),
    .gainq1    (pins_out[1]),
    .gainq0    (pins_out[0])
  );

endmodule
