// ---------------------------------------------------------------------------
// crila_model.sv   Real-number model of the CRILA macro
// ---------------------------------------------------------------------------
// Each input is the open-circuit voltage of the bench network that drives a
// pin through its coupling capacitor, with SOURCE_OHM as its resistance. The
// parameters come from the file named by +model_parameters, which the model
// bench writes from the block runs at the same corner.

`timescale 1ns / 1ps

module crila_model #(
  parameter real SOURCE_OHM = 0.0,
  parameter real COUPLING_F = 100e-9,
  parameter real STEP_NS    = 20.0
) (
  input  real        source_p,
  input  real        source_n,
  input  real        ref_v,
  input  logic [2:0] gain,
  input  logic       pd,
  input  logic       clk,
  output real        outp,
  output real        outn,
  output real        pin_diff,
  output real        supply,
  output logic       ready
);

  // -------------------------------------------------------------------------
  // Parameters from the block runs
  // -------------------------------------------------------------------------

  real vdd;
  real vcm;
  real vcm_in;
  real rb;
  real gm;
  real quadrature_lag;
  real gm_output;
  real core_input;
  real transresistance [0:7];
  real mixer_efficiency;
  real offset;
  real tia_tau;
  real supply_pd;
  real supply_wake;
  real supply_active;

  // state
  real coupling_p;
  real coupling_n;
  real pin_diff_last;
  real ref_last;
  real out_diff;
  real out_common;

  function automatic real read_parameter(input integer file, input string name);
    string found;
    real   value;
    integer count;
    count = $fscanf(file, "%s %f\n", found, value);
    if (count != 2 || found != name)
      $fatal(1, "crila_model: expected parameter %s, read '%s'", name, found);
    return value;
  endfunction

  initial begin
    string  path;
    integer file;
    if (!$value$plusargs("model_parameters=%s", path))
      $fatal(1, "crila_model: no +model_parameters=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "crila_model: cannot open %s", path);
    vdd              = read_parameter(file, "vdd");
    vcm              = read_parameter(file, "vcm");
    vcm_in           = read_parameter(file, "vcm_in");
    rb               = read_parameter(file, "rb_ohm");
    gm               = read_parameter(file, "gm_siemens");
    quadrature_lag   = read_parameter(file, "quadrature_lag_s");
    gm_output        = read_parameter(file, "gm_output_ohm");
    core_input       = read_parameter(file, "core_input_ohm");
    for (int code = 0; code < 8; code++)
      transresistance[code] = read_parameter(file, $sformatf("transresistance%0d_ohm", code));
    mixer_efficiency = read_parameter(file, "mixer_efficiency");
    offset           = read_parameter(file, "offset_v");
    tia_tau          = read_parameter(file, "tia_tau_s");
    supply_pd        = read_parameter(file, "supply_pd_a");
    supply_wake      = read_parameter(file, "supply_wake_a");
    supply_active    = read_parameter(file, "supply_active_a");
    $fclose(file);
    if (rb <= 0.0 || tia_tau <= 0.0 || gm_output <= 0.0 || core_input <= 0.0)
      $fatal(1, "crila_model: resistances and tia_tau_s must be positive");

    // power-down state: pins at vcm_in, outputs at vcm
    coupling_p    = -vcm_in;
    coupling_n    = -vcm_in;
    pin_diff      = 0.0;
    pin_diff_last = 0.0;
    ref_last      = ref_v;
    out_diff      = 0.0;
    out_common    = vcm;
    outp          = vcm;
    outn          = vcm;
    supply        = supply_pd;
  end

  // -------------------------------------------------------------------------
  // Wake-up sequencer
  // -------------------------------------------------------------------------

  logic bias_en;
  logic cm_en;

  crila_sequencer sequencer (
    .clk     (clk),
    .pd      (pd),
    .bias_en (bias_en),
    .cm_en   (cm_en),
    .ready   (ready)
  );

  // -------------------------------------------------------------------------
  // Time step
  // -------------------------------------------------------------------------

  always #(STEP_NS) begin
    real dt;
    real current_p;
    real current_n;
    real slope;
    real signal_current;
    real crossing;
    real commutation;
    real target;
    real settle;

    dt = STEP_NS * 1e-9;

    // pin network: coupling capacitor, then Rb to vcm_in
    current_p  = (source_p - coupling_p - vcm_in) / (SOURCE_OHM + rb);
    current_n  = (source_n - coupling_n - vcm_in) / (SOURCE_OHM + rb);
    coupling_p = coupling_p + current_p * dt / COUPLING_F;
    coupling_n = coupling_n + current_n * dt / COUPLING_F;
    pin_diff   = (current_p - current_n) * rb;

    // transconductor, with the chain's quadrature lag as a delay of the
    // signal, shared between its output resistance and the core's input
    slope          = (pin_diff - pin_diff_last) / dt;
    signal_current = bias_en ? gm * (pin_diff - quadrature_lag * slope) : 0.0;
    signal_current = signal_current * gm_output / (gm_output + core_input);
    pin_diff_last  = pin_diff;

    // mixer: sign of the reference about mid-supply, split at the crossing
    if ((ref_last > vdd / 2.0) == (ref_v > vdd / 2.0))
      commutation = (ref_v > vdd / 2.0) ? 1.0 : -1.0;
    else begin
      crossing    = (vdd / 2.0 - ref_last) / (ref_v - ref_last);
      commutation = (ref_v > vdd / 2.0) ? 1.0 - 2.0 * crossing : 2.0 * crossing - 1.0;
    end
    ref_last = ref_v;

    // dividers and TIA: transresistance per code, offset, one pole
    if (bias_en) begin
      target     = transresistance[gain] * mixer_efficiency * commutation * signal_current + offset;
      settle     = 1.0 - $exp(-dt / tia_tau);
      out_diff   = out_diff + (target - out_diff) * settle;
      out_common = out_common + (vcm - out_common) * settle;
    end
    outp = out_common + out_diff / 2.0;
    outn = out_common - out_diff / 2.0;

    // supply current by state
    if (!bias_en)
      supply = supply_pd;
    else if (!cm_en)
      supply = supply_wake;
    else
      supply = supply_active;
  end

endmodule
