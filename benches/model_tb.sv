// ---------------------------------------------------------------------------
// model_tb.sv   Function-bench stimulus on three copies of the model
// ---------------------------------------------------------------------------
// The sensor copy sees the function bench's divider at Rs 15.557 kOhm, the
// shorted copy sees no signal, and the interferer copy sees 50 uVpp at 1 kHz
// beside 6.4 mVpp at 2 kHz straight at its coupling capacitors. All three
// share the function bench's wake-up, reference and windows.

`timescale 1ns / 1ps

module model_tb;

  // -------------------------------------------------------------------------
  // Function bench
  // -------------------------------------------------------------------------

  localparam real STEP_NS       = 20.0;
  localparam real PI            = 3.14159265358979;
  localparam real FREQUENCY     = 1e3;
  localparam real PERIOD        = 1e-3;
  localparam real T_WAKE        = 2e-6;
  localparam real T_SIGNAL      = 50e-6;
  localparam real SEGMENT       = 1.25e-3;
  localparam real EDGE          = 20e-9;
  localparam real T_STOP        = 2.55e-3;
  localparam int  CLOCK_CYCLES  = 18;

  // sensor divider, 25.5 kOhm a side and Rs across the pins' sources
  localparam real EXCITATION_PP = 15e-3;
  localparam real TOP_OHM       = 25.5e3;
  localparam real RS_OHM        = 15.557e3;
  localparam real SENSOR_RATIO  = (RS_OHM / 2.0) / (TOP_OHM + RS_OHM / 2.0);
  localparam real SENSOR_OHM    = TOP_OHM * SENSOR_RATIO;

  // interferer test at the pins
  localparam real SIGNAL_PP     = 50e-6;
  localparam real INTERFERER_PP = 6.4e-3;

  // windows
  localparam real START_IN      = T_SIGNAL + 0.2 * PERIOD;
  localparam real START_ANTI    = START_IN + SEGMENT;

  real vdd;
  real time_s;
  real phase;
  real square;
  real flip;
  real ref_v;
  real excitation;
  real sensor_source;
  real interferer_source;
  logic pd;
  logic clk;
  logic [2:0] gain;

  initial begin
    if (!$value$plusargs("vdd=%f", vdd))
      $fatal(1, "model_tb: no +vdd=VOLTS");
  end

  // -------------------------------------------------------------------------
  // Models
  // -------------------------------------------------------------------------

  real  sensor_p, sensor_n, sensor_pin, sensor_supply;
  real  shorted_p, shorted_n, shorted_pin, shorted_supply;
  real  interferer_p, interferer_n, interferer_pin, interferer_supply;
  logic sensor_ready, shorted_ready, interferer_ready;

  crila_model #(.SOURCE_OHM(SENSOR_OHM), .STEP_NS(STEP_NS)) sensor (
    .source_p (sensor_source / 2.0),
    .source_n (-sensor_source / 2.0),
    .ref_v    (ref_v),
    .gain     (gain),
    .pd       (pd),
    .clk      (clk),
    .outp     (sensor_p),
    .outn     (sensor_n),
    .pin_diff (sensor_pin),
    .supply   (sensor_supply),
    .ready    (sensor_ready)
  );

  crila_model #(.SOURCE_OHM(0.0), .STEP_NS(STEP_NS)) shorted (
    .source_p (0.0),
    .source_n (0.0),
    .ref_v    (ref_v),
    .gain     (gain),
    .pd       (pd),
    .clk      (clk),
    .outp     (shorted_p),
    .outn     (shorted_n),
    .pin_diff (shorted_pin),
    .supply   (shorted_supply),
    .ready    (shorted_ready)
  );

  crila_model #(.SOURCE_OHM(0.0), .STEP_NS(STEP_NS)) interferer (
    .source_p (interferer_source / 2.0),
    .source_n (-interferer_source / 2.0),
    .ref_v    (ref_v),
    .gain     (gain),
    .pd       (pd),
    .clk      (clk),
    .outp     (interferer_p),
    .outn     (interferer_n),
    .pin_diff (interferer_pin),
    .supply   (interferer_supply),
    .ready    (interferer_ready)
  );

  // -------------------------------------------------------------------------
  // Stimulus and measurement
  // -------------------------------------------------------------------------
  // The bench moves half a step away from the models, so each model step
  // reads the signal and the reference from the same instant.

  function automatic real ramp(input real t, input real start);
    if (t <= start)
      return 0.0;
    else if (t >= start + EDGE)
      return 1.0;
    else
      return (t - start) / EDGE;
  endfunction

  function automatic real wrap(input real t, input real length);
    return t - length * $floor(t / length);
  endfunction

  real  sensor_in, sensor_anti, shorted_in, shorted_anti, interferer_in, interferer_anti;
  real  pin_max, pin_min;
  real  ready_at;
  real  supply_pd, supply_active;
  real  weight;

  initial begin
    gain            = 3'd7;
    pd              = 1'b1;
    clk             = 1'b0;
    sensor_in       = 0.0;
    sensor_anti     = 0.0;
    shorted_in      = 0.0;
    shorted_anti    = 0.0;
    interferer_in   = 0.0;
    interferer_anti = 0.0;
    pin_max         = -1.0;
    pin_min         = 1.0;
    ready_at        = -1.0;
    supply_pd       = -1.0;
    supply_active   = -1.0;
    ref_v           = 0.0;
    sensor_source   = 0.0;
    interferer_source = 0.0;
    weight          = STEP_NS * 1e-9 / PERIOD;

    #(STEP_NS / 2.0);
    forever begin
      time_s = $realtime * 1e-9;

      // pd and the clock, crossing mid-supply halfway through their edges
      pd = time_s < T_WAKE + EDGE / 2.0;
      if (time_s >= T_WAKE + 0.5e-6 + EDGE / 2.0 && time_s < T_WAKE + 0.5e-6 + CLOCK_CYCLES * 1e-6)
        clk = wrap(time_s - T_WAKE - 0.5e-6 - EDGE / 2.0, 1e-6) < 0.5e-6;
      else
        clk = 1'b0;

      // reference: square from T_SIGNAL, flipped for the second segment
      phase  = wrap(time_s - T_SIGNAL, PERIOD);
      square = time_s < T_SIGNAL ? 0.0
             : phase < PERIOD / 2.0 ? ramp(phase, 0.0)
             : 1.0 - ramp(phase, PERIOD / 2.0);
      flip   = ramp(time_s, T_SIGNAL + SEGMENT) - ramp(time_s, T_SIGNAL + 2.0 * SEGMENT);
      ref_v  = vdd * (square * (1.0 - flip) + (1.0 - square) * flip);

      // sources
      if (time_s < T_SIGNAL) begin
        excitation        = 0.0;
        interferer_source = 0.0;
      end else begin
        excitation        = EXCITATION_PP / 2.0 * $sin(2.0 * PI * FREQUENCY * (time_s - T_SIGNAL));
        interferer_source = SIGNAL_PP / 2.0 * $sin(2.0 * PI * FREQUENCY * (time_s - T_SIGNAL))
                          + INTERFERER_PP / 2.0 * $sin(4.0 * PI * FREQUENCY * (time_s - T_SIGNAL));
      end
      sensor_source = excitation * SENSOR_RATIO;

      // window averages
      if (time_s >= START_IN && time_s < START_IN + PERIOD) begin
        sensor_in     += (sensor_p - sensor_n) * weight;
        shorted_in    += (shorted_p - shorted_n) * weight;
        interferer_in += (interferer_p - interferer_n) * weight;
        pin_max = sensor_pin > pin_max ? sensor_pin : pin_max;
        pin_min = sensor_pin < pin_min ? sensor_pin : pin_min;
      end
      if (time_s >= START_ANTI && time_s < START_ANTI + PERIOD) begin
        sensor_anti     += (sensor_p - sensor_n) * weight;
        shorted_anti    += (shorted_p - shorted_n) * weight;
        interferer_anti += (interferer_p - interferer_n) * weight;
      end

      // wake-up and supply
      if (sensor_ready && ready_at < 0.0)
        ready_at = time_s;
      if (time_s < T_WAKE)
        supply_pd = sensor_supply;
      if (time_s >= START_IN && supply_active < 0.0)
        supply_active = sensor_supply;

      if (time_s >= T_STOP)
        break;
      #(STEP_NS);
    end

    if (ready_at < 0.0)
      $fatal(1, "model_tb: ready never rose");
    $display("model_sensor_in = %.9e", sensor_in);
    $display("model_sensor_anti = %.9e", sensor_anti);
    $display("model_shorted_in = %.9e", shorted_in);
    $display("model_shorted_anti = %.9e", shorted_anti);
    $display("model_interferer_in = %.9e", interferer_in);
    $display("model_interferer_anti = %.9e", interferer_anti);
    $display("model_pin_peak = %.9e", (pin_max - pin_min) / 2.0);
    $display("model_ready_s = %.9e", ready_at - T_WAKE - EDGE / 2.0);
    $display("model_supply_pd = %.9e", supply_pd);
    $display("model_supply_active = %.9e", supply_active);
    $finish;
  end

endmodule
