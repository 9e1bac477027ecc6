// ---------------------------------------------------------------------------
// crila_sequencer_cosim.v   Sequencer with vector ports for d_cosim
// ---------------------------------------------------------------------------
// vlnggen reorders separate ports, so the pins travel as one input vector and
// one output vector, listed most significant bit first in the d_cosim card.

module crila_sequencer_cosim (
  input  wire [1:0] pins_in,
  output wire [2:0] pins_out
);

  crila_sequencer sequencer (
    .clk     (pins_in[0]),
    .pd      (pins_in[1]),
    .bias_en (pins_out[2]),
    .cm_en   (pins_out[1]),
    .ready   (pins_out[0])
  );

endmodule
