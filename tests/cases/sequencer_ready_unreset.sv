// ---------------------------------------------------------------------------
// sequencer_ready_unreset.sv   Sequencer with ready outside the clear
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

  // ready is cleared on the clock alone.
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      sync_first  <= 1'b0;
      sync_second <= 1'b0;
      count       <= 4'd0;
      cm_en       <= 1'b0;
    end else begin
      sync_first  <= 1'b1;
      sync_second <= sync_first;

      if (sync_second && count != READY_COUNT)
        count <= count + 4'd1;

      cm_en <= count >= CM_COUNT;
    end
  end

  always_ff @(posedge clk)
    ready <= !pd && count == READY_COUNT;

  assign bias_en = sync_second;

endmodule
