// ---------------------------------------------------------------------------
// sequencer_reset_tb.sv   Unknown outputs of crila_sequencer after reset
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam realtime HALF   = 500ns;
  localparam realtime SETTLE = 20ns;
  localparam int      WAKE_CYCLES = 20;

  logic clk = 1'b0;
  logic pd  = 1'bx;
  int   unknowns = 0;
  int   start_unknowns = 0;
  logic bias_en, cm_en, ready;

  crila_sequencer dut (
    .clk     (clk),
    .pd      (pd),
    .bias_en (bias_en),
    .cm_en   (cm_en),
    .ready   (ready)
  );

  function automatic int count_unknown();
    return int'($isunknown(bias_en)) + int'($isunknown(cm_en)) + int'($isunknown(ready));
  endfunction

  task automatic count(input string where);
    int found;
    found = count_unknown();
    unknowns += found;
    if (found != 0)
      $display("UNKNOWN %0t %s: bias_en cm_en ready %b%b%b", $realtime, where, bias_en, cm_en, ready);
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // Flops start unknown, with pd unknown too
    #(HALF);
    start_unknowns = count_unknown();
    $display("unknown outputs before reset: %0d of 3", start_unknowns);

    // Reset without a clock
    pd = 1'b1;
    #(SETTLE);
    count("after pd rose");
    #(HALF - SETTLE);

    // First clocks with pd high
    repeat (4) begin
      clk = 1'b1;
      #(SETTLE);
      count("after rising clk");
      #(HALF - SETTLE);
      clk = 1'b0;
      #(SETTLE);
      count("after falling clk");
      #(HALF - SETTLE);
    end

    // Wake-up after pd falls, through cm_en and ready. A flop left out of
    // the clear keeps its unknown start and passes it on here, while the
    // outputs it feeds looked clean under pd.
    pd = 1'b0;
    #(SETTLE);
    count("after pd fell");
    #(HALF - SETTLE);
    repeat (WAKE_CYCLES) begin
      clk = 1'b1;
      #(SETTLE);
      count("awake, after rising clk");
      #(HALF - SETTLE);
      clk = 1'b0;
      #(SETTLE);
      count("awake, after falling clk");
      #(HALF - SETTLE);
    end

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
