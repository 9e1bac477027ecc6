// ---------------------------------------------------------------------------
// crila_sequencer.sv   Wake-up sequencer for bias and common mode
// ---------------------------------------------------------------------------

module crila_sequencer (
  input  logic clk,
  input  logic pd,
  input  logic dual,
  input  logic gain2,
  input  logic gain1,
  input  logic gain0,
  output logic bias_en,
  output logic cm_en,
  output logic ready,
  output logic bias_en_q,
  output logic cm_en_q,
  output logic gainq2,
  output logic gainq1,
  output logic gainq0
);

  localparam logic [3:0] CM_COUNT    = 4'd3;
  localparam logic [3:0] READY_COUNT = 4'd13;

  logic       sync_first;
  logic       sync_second;
  logic [3:0] count;
  logic       dual_en;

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

      if (sync_second && count != READY_COUNT)
        count <= count + 4'd1;

      cm_en <= count >= CM_COUNT;
      ready <= count == READY_COUNT;
    end
  end

  assign bias_en = sync_second;

  // Q channel
  // dual is taken by a latch open while pd is high and kept out of the clear,
  // so it is known at the first power-up without a clock and cannot change
  // while awake.
  always_latch begin
    if (pd)
      dual_en = dual;
  end

  assign bias_en_q = bias_en & dual_en;
  assign cm_en_q   = cm_en & dual_en;
  assign gainq2    = gain2 & dual_en;
  assign gainq1    = gain1 & dual_en;
  assign gainq0    = gain0 & dual_en;

endmodule
