// Complex-envelope model of the RF path at 1.95 GHz, with the AM-AM and AM-PM of each mode.
`timescale 1ns / 1ps

module ld_rf #(
  // HIGH MODE
  parameter real GAIN_HIGH    = ld_model_params::GAIN_HIGH,     // small-signal voltage gain, |S21|
  parameter real VSAT_HIGH    = ld_model_params::VSAT_HIGH,     // V, output amplitude at saturation
  parameter real SMOOTH_HIGH  = ld_model_params::SMOOTH_HIGH,   // Rapp's smoothness, 1 or more
  parameter real A_SOFT_HIGH  = ld_model_params::A_SOFT_HIGH,   // V, input where soft compression starts
  parameter real SOFT_HIGH    = ld_model_params::SOFT_HIGH,     // exponent of the soft compression
  parameter real PHASE_HIGH   = ld_model_params::PHASE_HIGH,    // rad, small-signal phase
  parameter real PHI_SAT_HIGH = ld_model_params::PHI_SAT_HIGH,  // rad, phase shift toward saturation
  parameter real A_PHI_HIGH   = ld_model_params::A_PHI_HIGH,    // V, input amplitude at half of it
  parameter real A_MAX_HIGH   = ld_model_params::A_MAX_HIGH,    // V, largest input of the fit
  // LOW MODE
  parameter real GAIN_LOW     = ld_model_params::GAIN_LOW,
  parameter real VSAT_LOW     = ld_model_params::VSAT_LOW,
  parameter real SMOOTH_LOW   = ld_model_params::SMOOTH_LOW,
  parameter real A_SOFT_LOW   = ld_model_params::A_SOFT_LOW,
  parameter real SOFT_LOW     = ld_model_params::SOFT_LOW,
  parameter real PHASE_LOW    = ld_model_params::PHASE_LOW,
  parameter real PHI_SAT_LOW  = ld_model_params::PHI_SAT_LOW,
  parameter real A_PHI_LOW    = ld_model_params::A_PHI_LOW,
  parameter real A_MAX_LOW    = ld_model_params::A_MAX_LOW,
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
  real w, gain_ss, v_sat, smooth, a_soft, q_soft, phase, phi_sat, a_phi, a_max;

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
    a_soft  = blend(A_SOFT_LOW, A_SOFT_HIGH);
    q_soft  = blend(SOFT_LOW, SOFT_HIGH);
    phase   = blend(PHASE_LOW, PHASE_HIGH);
    phi_sat = blend(PHI_SAT_LOW, PHI_SAT_HIGH);
    a_phi   = blend(A_PHI_LOW, A_PHI_HIGH);
    a_max   = blend(A_MAX_LOW, A_MAX_HIGH);
  end

  // AM-AM AND AM-PM
  // A soft compression of the drive, then Rapp's limiter, for the amplitude, and Saleh's
  // curve for the phase:
  //   u     = G a (1 + (a / a_soft)^2)^(-q)
  //   |out| = u / (1 + (u / Vsat)^(2p))^(1/(2p))
  //   phi   = phase + phi_sat (a / a_phi)^2 / (1 + (a / a_phi)^2)
  real a, u, gain, phi, r;

  always_comb begin
    a    = $sqrt(in_i * in_i + in_q * in_q);
    u    = gain_ss * a * ((1.0 + (a / a_soft) ** 2) ** (-q_soft));
    gain = (a > 0.0) ? u / a / ((1.0 + (u / v_sat) ** (2.0 * smooth)) ** (1.0 / (2.0 * smooth))) : gain_ss;
    r    = (a / a_phi) ** 2;
    phi  = phase + phi_sat * r / (1.0 + r);
    if (bias < 0.5 * BIAS_LOW) gain = 0.0;
    out_i = gain * (in_i * $cos(phi) - in_q * $sin(phi));
    out_q = gain * (in_i * $sin(phi) + in_q * $cos(phi));
  end

  // FITTED RANGE
  // The curves are fitted up to a_max only, so a larger input is reported once.
  bit warned = 1'b0;

  always @(a) begin
    if (!warned && a > a_max * 1.0001) begin
      $warning("ld_rf: input amplitude %.4g V lies beyond the fitted range of %.4g V", a, a_max);
      warned = 1'b1;
    end
  end

endmodule
