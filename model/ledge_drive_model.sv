// Real-number model of the whole driver: sequencer, bias and self-test path, and RF path.
`timescale 1ns / 1ps

module ledge_drive_model #(
  parameter real IREF_NOM   = 50e-6,  // A, the bench's bias reference
  parameter real GAIN_REP   = 10.0,   // replica current over iref, high mode
  parameter real MODE_RATIO = 2.5     // bias current, high mode over low mode
) (
  input  real  rfin_i,                // V, incident wave at rfin, peak
  input  real  rfin_q,
  output real  rfout_i,               // V, across the 50 ohm load, peak
  output real  rfout_q,
  input  real  vddl,                  // V
  input  real  iref,                  // A
  input  logic mode,
  input  logic test,
  input  logic clk,
  output logic pass,
  output logic done,
  output real  atest                  // V
);

  logic       mode_eff, mode_sense, check_ref, amux_en, low_ok, high_ok;
  logic [1:0] amux_sel;
  real        i_rep1, i_rep2, sense1, sense2;

  ld_seq seq (
    .clk, .test, .mode, .low_ok, .high_ok, .mode_eff, .mode_sense, .check_ref,
    .amux_sel, .amux_en, .pass, .done
  );

  ld_bias #(.GAIN_REP1(GAIN_REP), .GAIN_REP2(GAIN_REP), .MODE_RATIO(MODE_RATIO)) bias (
    .iref, .vddl, .r_scale(1.0), .g_mirror1(1.0), .g_mirror2(1.0), .mode_eff, .mode_sense,
    .check_ref, .amux_sel, .amux_en, .i_rep1, .i_rep2, .sense1, .sense2, .atest, .low_ok,
    .high_ok
  );

  // The replica carries the stage's bias scaled down, so its current over the high-mode
  // value at the nominal iref is the stage's bias over its high-mode value.
  real bias2;
  assign bias2 = i_rep2 / (GAIN_REP * IREF_NOM);

  ld_rf #(.BIAS_LOW(1.0 / MODE_RATIO)) rf (
    .in_i(rfin_i), .in_q(rfin_q), .bias(bias2), .out_i(rfout_i), .out_q(rfout_q)
  );

endmodule
