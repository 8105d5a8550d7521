// Complex-envelope model of the RF path at 1.95 GHz, with the AM-AM and AM-PM of each mode.
`timescale 1ns / 1ps

module ld_rf #(
  // HIGH MODE
  parameter real GAIN_HIGH    = ld_model_params::GAIN_HIGH,     // small-signal voltage gain, |S21|
  parameter real VSAT_HIGH    = ld_model_params::VSAT_HIGH,     // V, output amplitude at saturation
  parameter real SMOOTH_HIGH  = ld_model_params::SMOOTH_HIGH,   // Rapp's smoothness factor
  parameter real PHASE_HIGH   = ld_model_params::PHASE_HIGH,    // rad, small-signal phase
  parameter real PHI_SAT_HIGH = ld_model_params::PHI_SAT_HIGH,  // rad, phase shift toward saturation
  parameter real A_PHI_HIGH   = ld_model_params::A_PHI_HIGH,    // V, input amplitude at half of it
  // LOW MODE
  parameter real GAIN_LOW     = ld_model_params::GAIN_LOW,
  parameter real VSAT_LOW     = ld_model_params::VSAT_LOW,
  parameter real SMOOTH_LOW   = ld_model_params::SMOOTH_LOW,
  parameter real PHASE_LOW    = ld_model_params::PHASE_LOW,
  parameter real PHI_SAT_LOW  = ld_model_params::PHI_SAT_LOW,
  parameter real A_PHI_LOW    = ld_model_params::A_PHI_LOW,
  parameter real BIAS_LOW     = 0.4                             // stage-2 bias in low mode over high mode
) (
  input  real in_i,                   // V, incident wave at rfin, peak
  input  real in_q,
  input  real bias,                   // stage-2 bias over its high-mode value
  output real out_i,                  // V, across the 50 ohm load at rfout, peak
  output real out_q
);

  // MODE BLEND
  // Between the modes each parameter moves with stage 2's bias, so the output settles
  // after a mode change as the mirrors do. At either end only that mode's parameters are
  // read. Below half the low-mode bias (iref open) the stages are taken as off.
  real w, gain_ss, v_sat, smooth, phase, phi_sat, a_phi;

  function automatic real blend(input real low, input real high);
    if (w >= 1.0) return high;
    if (w <= 0.0) return low;
    return low + w * (high - low);
  endfunction

  always_comb begin
    w       = (bias - BIAS_LOW) / (1.0 - BIAS_LOW);
    gain_ss = blend(GAIN_LOW, GAIN_HIGH);
    v_sat   = blend(VSAT_LOW, VSAT_HIGH);
    smooth  = blend(SMOOTH_LOW, SMOOTH_HIGH);
    phase   = blend(PHASE_LOW, PHASE_HIGH);
    phi_sat = blend(PHI_SAT_LOW, PHI_SAT_HIGH);
    a_phi   = blend(A_PHI_LOW, A_PHI_HIGH);
  end

  // AM-AM AND AM-PM
  // Rapp's curve for the amplitude, Saleh's for the phase:
  //   |out| = G a / (1 + (G a / Vsat)^(2p))^(1/(2p))
  //   phi   = phase + phi_sat (a / a_phi)^2 / (1 + (a / a_phi)^2)
  real a, gain, phi, r;

  always_comb begin
    a    = $sqrt(in_i * in_i + in_q * in_q);
    gain = gain_ss / ((1.0 + (gain_ss * a / v_sat) ** (2.0 * smooth)) ** (1.0 / (2.0 * smooth)));
    r    = (a / a_phi) ** 2;
    phi  = phase + phi_sat * r / (1.0 + r);
    if (bias < 0.5 * BIAS_LOW) gain = 0.0;
    out_i = gain * (in_i * $cos(phi) - in_q * $sin(phi));
    out_q = gain * (in_i * $sin(phi) + in_q * $cos(phi));
  end

endmodule
