// Self-checking bench of the sequencer against the real-number model of the bias path.
`timescale 1ns / 1ps

module ld_seq_tb;

  // PART AND PINS
  real        period = 33.333;
  logic       clk = 1'b0;
  logic       clk_on = 1'b0;
  logic       test = 1'b0;
  logic       mode = 1'b0;
  real        iref = 50e-6;
  real        vddl = 1.2;
  real        r_scale = 1.0;
  real        g_mirror1 = 1.0;
  real        g_mirror2 = 1.0;

  logic       mode_eff, mode_sense, check_ref, amux_en, pass, done;
  logic [1:0] amux_sel;
  logic       low_ok, high_ok;
  logic       low_line, high_line;
  real        i_rep1, i_rep2, sense1, sense2, atest;

  // LINE FAULTS
  // Stuck or inverted lines between the sequencer and the analog blocks. A window
  // output can also read out of the window during one chosen step.
  logic eff_stuck = 1'b0, eff_value = 1'b0, eff_invert = 1'b0;
  logic sense_stuck = 1'b0, sense_value = 1'b0;
  logic low_stuck = 1'b0, high_stuck = 1'b0;
  int   out_step = -1;
  int   step_now = -1;
  logic eff_line, sense_line;

  assign eff_line   = eff_stuck ? eff_value : (eff_invert ? !mode_eff : mode_eff);
  assign sense_line = sense_stuck ? sense_value : mode_sense;
  assign low_line   = (low_stuck || (out_step == step_now && out_step % 2 == 0)) ? 1'b0 : low_ok;
  assign high_line  = (high_stuck || (out_step == step_now && out_step % 2 == 1)) ? 1'b0 : high_ok;

  ld_seq dut (
    .clk, .test, .mode, .low_ok (low_line), .high_ok (high_line),
    .mode_eff, .mode_sense, .check_ref, .amux_sel, .amux_en, .pass, .done
  );

  ld_bias bias (
    .iref, .vddl, .r_scale, .g_mirror1, .g_mirror2,
    .mode_eff (eff_line), .mode_sense (sense_line),
    .check_ref, .amux_sel, .amux_en,
    .i_rep1, .i_rep2, .sense1, .sense2, .atest, .low_ok, .high_ok
  );

  always begin
    #(period / 2);
    if (clk_on) clk = !clk;
  end

  // CHECKS
  int failures = 0;
  int checks = 0;

  task automatic check(input bit ok, input string failure);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s", failure);
    end
  endtask

  task automatic expect_bit(input string what, input logic got, input logic want);
    check(got === want, $sformatf("%s: got %b, want %b at %0t", what, got, want, $time));
  endtask

  // STEP TABLE
  // Outputs {mode_eff, mode_sense, check_ref, amux_sel, amux_en, done} of each step.
  localparam int STEP_CLOCKS = 16;

  function automatic logic [6:0] step_outputs(input int step, input logic mode_pin);
    case (step)
      0:       return {mode_pin, mode_pin, 1'b1, 2'd0, 1'b1, 1'b0};
      1:       return {1'b1, 1'b1, 1'b0, 2'd0, 1'b1, 1'b0};
      2:       return {1'b1, 1'b1, 1'b0, 2'd1, 1'b1, 1'b0};
      3:       return {1'b0, 1'b0, 1'b0, 2'd0, 1'b1, 1'b0};
      4:       return {1'b0, 1'b0, 1'b0, 2'd1, 1'b1, 1'b0};
      default: return {mode_pin, mode_pin, 1'b0, 2'd2, 1'b1, 1'b1};
    endcase
  endfunction

  function automatic logic [6:0] idle_outputs(input logic mode_pin);
    return {mode_pin, mode_pin, 1'b0, 2'd0, 1'b0, 1'b0};
  endfunction

  // SESSION
  // Raises test away from a clock edge, reads the outputs at each falling edge and
  // checks the run of each step. A session ends at done or after twice its length.
  task automatic session(input string name, input logic check_steps, output logic got_pass,
                         output logic got_done);
    logic [6:0] now, last;
    int         step, run_length, clocks;
    step = -1;
    run_length = 0;
    last = idle_outputs(mode);
    #(period * 0.37);
    test = 1'b1;
    if (!clk_on) begin
      #(period * 200);
    end else begin
      for (clocks = 0; clocks < 2 * 6 * STEP_CLOCKS && done !== 1'b1; clocks++) begin
        @(negedge clk);
        now = {mode_eff, mode_sense, check_ref, amux_sel, amux_en, done};
        if (check_steps) begin
          if (now === last) begin
            run_length++;
          end else begin
            if (step >= 0)
              check(run_length == STEP_CLOCKS, $sformatf("%s: step %0d held %0d clocks, want %0d",
                                                         name, step, run_length, STEP_CLOCKS));
            step++;
            step_now = step;
            run_length = 1;
            check(now === step_outputs(step, mode), $sformatf("%s: step %0d outputs %b, want %b",
                                                              name, step, now, step_outputs(step, mode)));
            last = now;
          end
        end
      end
      if (check_steps) check(step == 5, $sformatf("%s: reached step %0d, want 5", name, step));
      repeat (4) @(negedge clk);
    end
    step_now = -1;
    got_pass = pass;
    got_done = done;
    if (check_steps) begin
      expect_bit({name, " done holds mode_eff"}, mode_eff, mode);
      expect_bit({name, " done holds mode_sense"}, mode_sense, mode);
    end
  endtask

  // Resets the sequencer, sets a part and its conditions, runs one session and checks
  // the result it must give.
  task automatic run_case(input string name, input logic mode_pin, input logic want_pass,
                          input logic want_done, input logic check_steps = 1'b1);
    logic got_pass, got_done;
    test = 1'b0;
    mode = mode_pin;
    #(period * 3);
    expect_bit({name, " reset pass"}, pass, 1'b0);
    expect_bit({name, " reset done"}, done, 1'b0);
    expect_bit({name, " reset amux_en"}, amux_en, 1'b0);
    expect_bit({name, " reset mode_eff"}, mode_eff, mode_pin);
    session(name, check_steps, got_pass, got_done);
    expect_bit({name, " pass"}, got_pass, want_pass);
    expect_bit({name, " done"}, got_done, want_done);
    $display("case %-24s mode %b pass %b done %b", name, mode_pin, got_pass, got_done);
  endtask

  task automatic good_part();
    clk_on = 1'b1;
    period = 33.333;
    iref = 50e-6;
    vddl = 1.2;
    r_scale = 1.0;
    g_mirror1 = 1.0;
    g_mirror2 = 1.0;
    eff_stuck = 1'b0;
    eff_invert = 1'b0;
    sense_stuck = 1'b0;
    low_stuck = 1'b0;
    high_stuck = 1'b0;
    out_step = -1;
  endtask

  initial begin
    // PASS-THROUGH WITHOUT A CLOCK
    // Outside test mode mode_eff and mode_sense follow the pin with no clock edge.
    #1;
    for (int m = 0; m < 2; m++) begin
      mode = m[0];
      #5;
      expect_bit("idle mode_eff", mode_eff, m[0]);
      expect_bit("idle mode_sense", mode_sense, m[0]);
      expect_bit("idle amux_en", amux_en, 1'b0);
      expect_bit("idle check_ref", check_ref, 1'b0);
      expect_bit("idle pass", pass, 1'b0);
      expect_bit("idle done", done, 1'b0);
    end

    // GOOD PARTS
    good_part();
    run_case("good", 1'b0, 1'b1, 1'b1);
    run_case("good", 1'b1, 1'b1, 1'b1);
    period = 100.0;
    run_case("good, 10 MHz clock", 1'b1, 1'b1, 1'b1);
    good_part();
    vddl = 1.08;
    r_scale = 1.09;
    run_case("good, low vddl, rppd high", 1'b0, 1'b1, 1'b1);
    good_part();
    vddl = 1.32;
    r_scale = 0.91;
    run_case("good, high vddl, rppd low", 1'b1, 1'b1, 1'b1);
    good_part();
    g_mirror1 = 1.15;
    g_mirror2 = 1.15;
    run_case("good, mirrors 15% high", 1'b0, 1'b1, 1'b1);
    good_part();
    g_mirror1 = 0.85;
    g_mirror2 = 0.85;
    run_case("good, mirrors 15% low", 1'b1, 1'b1, 1'b1);

    // BAD PARTS
    good_part();
    g_mirror2 = 1.3;
    run_case("stage 2 mirror 30% high", 1'b1, 1'b0, 1'b1);
    good_part();
    g_mirror1 = 0.7;
    run_case("stage 1 mirror 30% low", 1'b0, 1'b0, 1'b1);
    for (int v = 0; v < 2; v++) begin
      good_part();
      eff_stuck = 1'b1;
      eff_value = v[0];
      run_case($sformatf("mode_eff stuck at %0d", v), !v[0], 1'b0, 1'b1);
      good_part();
      sense_stuck = 1'b1;
      sense_value = v[0];
      run_case($sformatf("mode_sense stuck at %0d", v), !v[0], 1'b0, 1'b1);
    end
    good_part();
    eff_invert = 1'b1;
    run_case("mode_eff inverted at DAC", 1'b1, 1'b0, 1'b1);
    good_part();
    g_mirror1 = 0.0;
    run_case("stage 1 dead", 1'b1, 1'b0, 1'b1);
    good_part();
    g_mirror2 = 0.0;
    run_case("stage 2 dead", 1'b0, 1'b0, 1'b1);
    good_part();
    iref = 0.0;
    run_case("iref open", 1'b1, 1'b0, 1'b1);
    good_part();
    low_stuck = 1'b1;
    run_case("low_ok stuck at 0", 1'b0, 1'b0, 1'b1);
    good_part();
    high_stuck = 1'b1;
    run_case("high_ok stuck at 0", 1'b1, 1'b0, 1'b1);

    // ONE STEP OUT OF THE WINDOW
    // The result must hold every step's reading, read through the synchronisers.
    for (int k = 0; k < 5; k++) begin
      good_part();
      out_step = k;
      run_case($sformatf("step %0d out of window", k), k[0], 1'b0, 1'b1);
    end

    good_part();
    clk_on = 1'b0;
    run_case("clk stopped", 1'b1, 1'b0, 1'b0, 1'b0);
    expect_bit("clk stopped mode_eff", mode_eff, 1'b1);

    // SELF-TEST BLIND SPOT
    // Both mode lines stuck at one level keep the bias and its sense load in one mode,
    // so every step reads its nominal drop and the part passes (design review S1-5).
    good_part();
    eff_stuck = 1'b1;
    sense_stuck = 1'b1;
    eff_value = 1'b0;
    sense_value = 1'b0;
    run_case("both mode lines stuck at 0", 1'b1, 1'b1, 1'b1, 1'b0);

    // TEST FALLING MID-RUN
    // The sequencer must return to idle at once, with no clock edge.
    good_part();
    test = 1'b0;
    mode = 1'b1;
    #(period * 3);
    #(period * 0.37);
    test = 1'b1;
    repeat (40) @(posedge clk);
    #(period / 4);
    clk_on = 1'b0;
    test = 1'b0;
    #1;
    expect_bit("mid-run reset mode_eff", mode_eff, 1'b1);
    expect_bit("mid-run reset mode_sense", mode_sense, 1'b1);
    expect_bit("mid-run reset check_ref", check_ref, 1'b0);
    expect_bit("mid-run reset amux_en", amux_en, 1'b0);
    expect_bit("mid-run reset done", done, 1'b0);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
