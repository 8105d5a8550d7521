// Real-number model of the bias and self-test path, from the DAC to the window.
`timescale 1ns / 1ps

module ld_bias #(
  // MIRRORS
  parameter real GAIN_REP1  = 10.0,   // replica current over iref, high mode
  parameter real GAIN_REP2  = 10.0,
  parameter real MODE_RATIO = 2.5,    // bias current, high mode over low mode
  parameter real TAU_BIAS   = 15.0,   // ns, replica current after a mode change
  parameter real V_SAT      = 0.2,    // V, lowest replica collector voltage
  // SENSE LOADS AND LADDER
  parameter real R_UNIT     = 300.0,  // ohm, one rppd unit of the sense loads and the ladder
  parameter int  N_UPPER    = 2,      // units read in high mode
  parameter int  N_LOWER    = 3,      // units added in low mode
  parameter real GAIN_TH    = 0.4,    // ith over iref
  parameter int  N_TAP_LOW  = 40,     // ladder units to the drop's lower bound
  parameter int  N_TAP_HIGH = 60,     // ladder units to the drop's upper bound
  parameter int  N_LADDER   = 65,
  parameter int  N_DIV      = 20,     // units of the vddl divider of the reference check
  parameter int  N_DIV_LOW  = 3,      // 0.85 of vddl
  parameter int  N_DIV_HIGH = 10,     // 0.5 of vddl
  parameter real TAU_MUX    = 5.0,    // ns, mux and window input
  parameter real V_DET_IDLE = 0.25,   // V, detector output without RF
  parameter real DT         = 1.0     // ns, update step
) (
  input  real        iref,            // A, into the iref pin
  input  real        vddl,            // V
  input  real        r_scale,         // rppd value over nominal, common to every unit
  input  real        g_mirror1,       // each mirror's gain over nominal, 0 for a dead stage
  input  real        g_mirror2,
  input  logic       mode_eff,
  input  logic       mode_sense,
  input  logic       check_ref,
  input  logic [1:0] amux_sel,
  input  logic       amux_en,
  output real        i_rep1,          // A, replica currents
  output real        i_rep2,
  output real        sense1,          // V, sense nodes
  output real        sense2,
  output real        atest,           // V, test mux output and window input
  output logic       low_ok,
  output logic       high_ok
);

  // BIAS CURRENTS
  // The level shifter and the DAC follow mode_eff, and each mirror settles to its new
  // current with one time constant. An unknown mode gives an unknown current.
  real i_target1, i_target2, ith;

  always_comb begin
    ith = GAIN_TH * iref;
    case (mode_eff)
      1'b1: begin
        i_target1 = g_mirror1 * GAIN_REP1 * iref;
        i_target2 = g_mirror2 * GAIN_REP2 * iref;
      end
      1'b0: begin
        i_target1 = g_mirror1 * GAIN_REP1 * iref / MODE_RATIO;
        i_target2 = g_mirror2 * GAIN_REP2 * iref / MODE_RATIO;
      end
      default: begin i_target1 = 0.0 / 0.0; i_target2 = 0.0 / 0.0; end
    endcase
  end

  initial begin
    i_rep1 = 0.0;
    i_rep2 = 0.0;
    atest  = 0.0;
  end

  function automatic real lag(input real y, input real target, input real tau);
    if (y != y) return target;
    return y + (target - y) * DT / tau;
  endfunction

  always #(DT) begin
    i_rep1 = lag(i_rep1, i_target1, TAU_BIAS);
    i_rep2 = lag(i_rep2, i_target2, TAU_BIAS);
  end

  // SENSE LOADS
  // High mode shorts the lower resistor and reads the upper tap, above the switch, and
  // low mode reads the bottom of both. A drop past vddl - V_SAT saturates the replica.
  function automatic real sense_tap(input real i, input logic high, input real v_supply,
                                    input real r_unit);
    real r_load, i_flow;
    r_load = high ? N_UPPER * r_unit : (N_UPPER + N_LOWER) * r_unit;
    i_flow = i;
    if (i * r_load > v_supply - V_SAT) i_flow = (v_supply - V_SAT) / r_load;
    return v_supply - i_flow * r_load;
  endfunction

  always_comb begin
    sense1 = sense_tap(i_rep1, mode_sense, vddl, R_UNIT * r_scale);
    sense2 = sense_tap(i_rep2, mode_sense, vddl, R_UNIT * r_scale);
    if (mode_sense !== 1'b0 && mode_sense !== 1'b1) begin
      sense1 = 0.0 / 0.0;
      sense2 = 0.0 / 0.0;
    end
  end

  // TEST MUX
  // With the mux off the tester's load holds the last value.
  real mux_target;
  logic mux_on;

  always_comb begin
    mux_on = amux_en === 1'b1;
    case (amux_sel)
      2'd0:    mux_target = sense1;
      2'd1:    mux_target = sense2;
      2'd2:    mux_target = V_DET_IDLE;
      default: mux_target = 0.0 / 0.0;
    endcase
  end

  always #(DT) if (mux_on) atest = lag(atest, mux_target, TAU_MUX);

  // WINDOW
  // The ladder hangs from vddl and is sunk by ith, so its taps follow the sense drops
  // with iref and the resistor corner. check_ref compares the ladder's bottom with a
  // vddl divider instead. Comparisons with an unknown input stay unknown.
  real r_unit_now, v_in, v_lower, v_upper;

  always_comb begin
    r_unit_now = R_UNIT * r_scale;
    if (check_ref === 1'b1) begin
      v_in    = vddl - N_LADDER * ith * r_unit_now;
      v_lower = vddl * (1.0 - real'(N_DIV_LOW) / N_DIV);
      v_upper = vddl * (1.0 - real'(N_DIV_HIGH) / N_DIV);
    end else begin
      v_in    = atest;
      v_lower = vddl - N_TAP_LOW * ith * r_unit_now;
      v_upper = vddl - N_TAP_HIGH * ith * r_unit_now;
    end
    if (v_in != v_in || check_ref === 1'bx || check_ref === 1'bz) begin
      low_ok  = 1'bx;
      high_ok = 1'bx;
    end else begin
      low_ok  = v_in < v_lower;
      high_ok = v_in > v_upper;
    end
  end

endmodule
