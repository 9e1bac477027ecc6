// ---------------------------------------------------------------------------
// sequencer_reset_tb.sv   Unknown outputs of crila_sequencer after reset
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam realtime HALF   = 500ns;
  localparam realtime SETTLE = 20ns;
  localparam int      WAKE_CYCLES = 20;

  // dual and every gain bit high, so an unknown dual_en reaches every
  // Q output
  logic       clk  = 1'b0;
  logic       pd   = 1'bx;
  logic       dual = 1'b1;
  logic [2:0] gain = 3'b111;
  int   unknowns = 0;
  int   start_unknowns = 0;
  logic bias_en, cm_en, ready, bias_en_q, cm_en_q;
  logic [2:0] gainq;

  crila_sequencer dut (
    .clk       (clk),
    .pd        (pd),
    .dual      (dual),
    .gain2     (gain[2]),
    .gain1     (gain[1]),
    .gain0     (gain[0]),
    .bias_en   (bias_en),
    .cm_en     (cm_en),
    .ready     (ready),
    .bias_en_q (bias_en_q),
    .cm_en_q   (cm_en_q),
    .gainq2    (gainq[2]),
    .gainq1    (gainq[1]),
    .gainq0    (gainq[0])
  );

  function automatic int count_unknown();
    logic [7:0] outputs;
    int found;
    outputs = {bias_en, cm_en, ready, bias_en_q, cm_en_q, gainq};
    found = 0;
    foreach (outputs[bit_index])
      found += int'($isunknown(outputs[bit_index]));
    return found;
  endfunction

  task automatic count(input string where);
    int found;
    found = count_unknown();
    unknowns += found;
    if (found != 0)
      $display("UNKNOWN %0t %s: bias_en cm_en ready bias_en_q cm_en_q %b%b%b%b%b gainq %b",
               $realtime, where, bias_en, cm_en, ready, bias_en_q, cm_en_q, gainq);
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // Flops start unknown, with pd unknown too
    #(HALF);
    start_unknowns = count_unknown();
    $display("unknown outputs before reset: %0d of 8", start_unknowns);

    // Reset without a clock, which also opens the dual latch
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
    // outputs it feeds looked clean under pd. The dual latch is closed from
    // here on.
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
