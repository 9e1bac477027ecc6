// ---------------------------------------------------------------------------
// sequencer_garbled.sv   Sequencer cut off inside its clocked block
// ---------------------------------------------------------------------------

module crila_sequencer (
  input  logic clk,
  input  logic pd,
  output logic bias_en,
  output logic cm_en,
  output logic ready
);

  localparam logic [3:0] CM_COUNT    = 4'd3;
  localparam logic [3:0] READY_COUNT = 4'd13;

  logic       sync_first;
  logic       sync_second;
  logic [3:0] count;

  // pd clears every flop without a clock, so a pulse shorter than a clock
  // period still restarts the whole sequence.
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      sync_first  <= 1'b0;
      sync_second <= 1'b0;
      count       <= 4'd0;
      cm_en       <= 1'b0;
      ready       <= 1'b0;
    end else begin
      sync_first  <= 1'b1;
      sync_second <= sync_first;

