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

  logic       clk   = 1'b0;
  logic       pd    = 1'b1;
  logic       dual  = 1'b0;
  logic [2:0] gain  = 3'd0;
  logic clock_run   = 1'b1;
  logic monitor_on  = 1'b0;
  int   edges       = 0;
  int   checks      = 0;
  int   failures    = 0;
  realtime last_rise    = 0;
  realtime last_pd_rise = 0;
  realtime last_input   = 0;
  logic dual_held = 1'b0;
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
  always @(dual, gain) last_input = $realtime;

  // The expected dual_en: dual while pd is high, held once pd falls
  always @(pd, dual) if (pd === 1'b1) dual_held = dual;

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  task automatic check(input string where);
    logic want_bias, want_cm, want_ready;
    logic [4:0] want_enables;
    logic [2:0] want_gainq;
    want_bias    = !pd && edges >= BIAS_EDGES;
    want_cm      = !pd && edges >= CM_EDGES;
    want_ready   = !pd && edges >= READY_EDGES;
    want_enables = {want_bias, want_cm, want_ready, want_bias && dual_held, want_cm && dual_held};
    want_gainq   = dual_held ? gain : 3'd0;
    checks++;
    if ({bias_en, cm_en, ready, bias_en_q, cm_en_q} !== want_enables || gainq !== want_gainq) begin
      failures++;
      $display("FAIL %0t %s: pd %b, dual %b (held %b), gain %b, %0d edges: enables %b%b%b%b%b gainq %b, expected %b gainq %b",
               $realtime, where, pd, dual, dual_held, gain, edges,
               bias_en, cm_en, ready, bias_en_q, cm_en_q, gainq, want_enables, want_gainq);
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

  always @(dual) if (monitor_on) begin
    #(SETTLE);
    check("after dual moved");
  end

  always @(gain) if (monitor_on) begin
    #(SETTLE);
    check("after gain moved");
  end

  // Enables move only just after a rising clock edge or a rising pd, and the
  // Q gain bits only just after a rising pd or a move of dual or gain.
  always @(bias_en, cm_en, ready, bias_en_q, cm_en_q) if (monitor_on) begin
    if ($realtime - last_rise > SETTLE && $realtime - last_pd_rise > SETTLE) begin
      failures++;
      $display("FAIL %0t: enables moved to %b%b%b%b%b without a rising clk or pd",
               $realtime, bias_en, cm_en, ready, bias_en_q, cm_en_q);
    end
  end

  always @(gainq) if (monitor_on) begin
    if ($realtime - last_input > SETTLE && $realtime - last_pd_rise > SETTLE) begin
      failures++;
      $display("FAIL %0t: gainq moved to %b without a rising pd or a move of dual or gain",
               $realtime, gainq);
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
  // Sequences
  // ---------------------------------------------------------------------------
  // Wake-up timing, run once in each state of dual
  task automatic wake_up_timing();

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
  endtask

  // Every gain code, a quarter period apart
  task automatic walk_gain();
    for (int code = 0; code < 8; code++) begin
      gain = code[2:0];
      #(QUARTER);
    end
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    to_middle_low();
    monitor_on = 1'b1;
    check("pd high at start");
    rises(3);

    // Single channel, then both
    gain = 3'b101;
    wake_up_timing();
    dual = 1'b1;
    rises(1);
    gain = 3'b011;
    wake_up_timing();

    // A move of dual while awake, in every state, waits for the next
    // power-down
    for (int mode = 0; mode < 2; mode++) begin
      for (int state = 0; state <= LAST_EDGE; state++) begin
        dual = mode[0];
        rises(1);
        wake();
        rises(state);
        dual = !mode[0];
        #(QUARTER / 4);
        dual = mode[0];
        #(QUARTER / 4);
        dual = !mode[0];
        to_middle_low();
        rises(LAST_EDGE - state);
        power_down(2);
      end
    end

    // A short pd pulse takes a dual that moved while awake
    for (int mode = 0; mode < 2; mode++) begin
      dual = mode[0];
      rises(1);
      wake();
      rises(LAST_EDGE);
      dual = !mode[0];
      rises(1);
      pd = 1'b1;
      #(QUARTER / 2);
      pd = 1'b0;
      rises(LAST_EDGE);
      power_down(2);
    end

    // dual followed in power-down with the clock stopped, then a wake-up
    // that starts with the clock still stopped
    for (int mode = 0; mode < 2; mode++) begin
      dual = !mode[0];
      rises(1);
      clock_run = 1'b0;
      hold_stopped();
      dual = mode[0];
      hold_stopped();
      dual = !mode[0];
      hold_stopped();
      dual = mode[0];
      hold_stopped();
      wake();
      hold_stopped();
      dual = !mode[0];
      hold_stopped();
      clock_run = 1'b1;
      to_middle_low();
      rises(LAST_EDGE);
      power_down(2);
    end

    // Gain bits gated by dual_en, in power-down and awake
    for (int mode = 0; mode < 2; mode++) begin
      dual = mode[0];
      rises(1);
      walk_gain();
      to_middle_low();
      wake();
      rises(LAST_EDGE);
      walk_gain();
      dual = !mode[0];
      walk_gain();
      to_middle_low();
      power_down(2);
      walk_gain();
      to_middle_low();
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
