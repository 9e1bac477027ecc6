// ---------------------------------------------------------------------------
// sequencer_tb.sv   Self-checking testbench of crila_sequencer
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module sequencer_tb;

  // Expected timing, in rising clock edges after pd falls
  localparam int BIAS_EDGES  = 2;
  localparam int CM_EDGES    = BIAS_EDGES + 4;
  localparam int READY_EDGES = CM_EDGES + 10;
  localparam int LAST_EDGE   = READY_EDGES + 3;

  // Clock and check times
  localparam realtime HALF    = 500ns;
  localparam realtime QUARTER = 250ns;
  localparam realtime STOP    = 5us;

  // Outputs must settle this soon after a rising edge or a rising pd. It
  // covers the unit delays of the gate-level netlist.
  localparam realtime SETTLE = 20ns;

  logic clk         = 1'b0;
  logic pd          = 1'b1;
  logic clock_run   = 1'b1;
  logic monitor_on  = 1'b0;
  int   edges       = 0;
  int   checks      = 0;
  int   failures    = 0;
  realtime last_rise    = 0;
  realtime last_pd_rise = 0;
  logic bias_en, cm_en, ready;

  crila_sequencer dut (
    .clk     (clk),
    .pd      (pd),
    .bias_en (bias_en),
    .cm_en   (cm_en),
    .ready   (ready)
  );

  // ---------------------------------------------------------------------------
  // Clock
  // ---------------------------------------------------------------------------
  // Edges stay on a fixed 500 ns grid, so a stopped clock holds its level and
  // restarts in phase.
  always begin
    #(HALF);
    if (clock_run)
      clk = ~clk;
  end

  always @(posedge clk) begin
    last_rise = $realtime;
    if (pd === 1'b0)
      edges++;
  end

  always @(posedge pd) last_pd_rise = $realtime;
  always @(negedge pd) edges = 0;

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  task automatic check(input string where);
    logic want_bias, want_cm, want_ready;
    want_bias  = !pd && edges >= BIAS_EDGES;
    want_cm    = !pd && edges >= CM_EDGES;
    want_ready = !pd && edges >= READY_EDGES;
    checks++;
    if (bias_en !== want_bias || cm_en !== want_cm || ready !== want_ready) begin
      failures++;
      $display("FAIL %0t %s: pd %b, %0d edges: bias_en cm_en ready %b%b%b, expected %b%b%b",
               $realtime, where, pd, edges, bias_en, cm_en, ready, want_bias, want_cm, want_ready);
    end
  endtask

  always @(clk) if (monitor_on) begin
    #(SETTLE);
    check(clk ? "after rising clk" : "after falling clk");
  end

  always @(pd) if (monitor_on) begin
    #(SETTLE);
    check(pd ? "after pd rose" : "after pd fell");
  end

  // Outputs move only just after a rising clock edge or a rising pd.
  always @(bias_en, cm_en, ready) if (monitor_on) begin
    if ($realtime - last_rise > SETTLE && $realtime - last_pd_rise > SETTLE) begin
      failures++;
      $display("FAIL %0t: outputs moved to %b%b%b without a rising clk or pd",
               $realtime, bias_en, cm_en, ready);
    end
  end

  // ---------------------------------------------------------------------------
  // Stimulus steps
  // ---------------------------------------------------------------------------
  // Every step starts and ends a quarter period after a falling edge, so pd
  // never moves near a clock edge.
  task automatic rises(input int count);
    repeat (count) begin
      @(posedge clk);
      @(negedge clk);
      #(QUARTER);
    end
  endtask

  task automatic to_middle_low();
    @(negedge clk);
    #(QUARTER);
  endtask

  task automatic power_down(input int cycles);
    pd = 1'b1;
    rises(cycles);
  endtask

  task automatic wake();
    pd = 1'b0;
  endtask

  task automatic hold_stopped();
    repeat (5) begin
      #(STOP / 5);
      check("clock stopped");
    end
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  initial begin
    $timeformat(-9, 0, " ns", 0);
    to_middle_low();
    monitor_on = 1'b1;
    check("pd high at start");
    rises(3);

    // Order and spacing
    wake();
    rises(LAST_EDGE);
    power_down(2);

    // pd in every state with the clock stopped
    for (int state = 0; state <= LAST_EDGE; state++) begin
      wake();
      rises(state);
      clock_run = 1'b0;
      hold_stopped();
      pd = 1'b1;
      hold_stopped();
      clock_run = 1'b1;
      to_middle_low();
      rises(2);
    end

    // Short pd pulse inside a low phase, from every state
    for (int state = 0; state <= LAST_EDGE; state++) begin
      wake();
      rises(state);
      pd = 1'b1;
      #(QUARTER / 2);
      pd = 1'b0;
      rises(LAST_EDGE);
      power_down(2);
    end

    // Short pd pulse across a rising edge, from every state
    for (int state = 0; state <= LAST_EDGE; state++) begin
      wake();
      rises(state);
      pd = 1'b1;
      #(QUARTER + QUARTER / 2);
      pd = 1'b0;
      to_middle_low();
      rises(LAST_EDGE);
      power_down(2);
    end

    // Clock stopped low, then high, in every state
    for (int state = 0; state <= LAST_EDGE; state++) begin
      wake();
      rises(state);
      clock_run = 1'b0;
      hold_stopped();
      clock_run = 1'b1;
      rises(LAST_EDGE - state);
      power_down(2);
    end

    for (int state = 1; state <= LAST_EDGE; state++) begin
      wake();
      rises(state - 1);
      @(posedge clk);
      #(QUARTER);
      clock_run = 1'b0;
      hold_stopped();
      clock_run = 1'b1;
      to_middle_low();
      rises(LAST_EDGE - state);
      power_down(2);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
