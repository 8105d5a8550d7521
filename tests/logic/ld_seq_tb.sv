// Self-checking testbench of the self-test sequencer.
`timescale 1ns / 1ps

module ld_seq_tb;

  localparam real PERIOD = 38.46;

  logic       clk = 1'b0;
  logic       clk_on = 1'b0;
  logic       test;
  logic       mode = 1'b0;
  logic       low_ok = 1'b1;
  logic       high_ok = 1'b1;
  logic       mode_eff;
  logic       mode_sense;
  logic       check_ref;
  logic [1:0] amux_sel;
  logic       amux_en;
  logic       pass;
  logic       done;
  int         failures = 0;

  ld_seq dut (.*);

  always #(PERIOD / 2) if (clk_on) clk = !clk;

  task automatic check(input string what, input logic got, input logic want);
    if (got !== want) begin
      failures++;
      $display("FAIL %s: got %b, want %b at %0t", what, got, want, $time);
    end
  endtask

  task automatic check_step(input string what, input logic eff, input logic [1:0] sel,
                            input logic ref_check);
    check({what, " mode_eff"}, mode_eff, eff);
    check({what, " mode_sense"}, mode_sense, eff);
    check({what, " amux_sel[1]"}, amux_sel[1], sel[1]);
    check({what, " amux_sel[0]"}, amux_sel[0], sel[0]);
    check({what, " check_ref"}, check_ref, ref_check);
    check({what, " amux_en"}, amux_en, 1'b1);
  endtask

  // Starts a session and stops PERIOD/4 after the given clock edge.
  task automatic run_to(input int edges);
    repeat (edges) @(posedge clk);
    #(PERIOD / 4);
  endtask

  // Expected outputs of step 0 to 4, and of done as step 5
  task automatic check_state(input int step, input logic mode_pin);
    string what = $sformatf("step %0d", step);
    case (step)
      0:       check_step(what, mode_pin, 2'd0, 1'b1);
      1:       check_step(what, 1'b1, 2'd0, 1'b0);
      2:       check_step(what, 1'b1, 2'd1, 1'b0);
      3:       check_step(what, 1'b0, 2'd0, 1'b0);
      4:       check_step(what, 1'b0, 2'd1, 1'b0);
      default: check_step(what, mode_pin, 2'd2, 1'b0);
    endcase
    check({what, " done"}, done, step == 5);
  endtask

  // Drops low_ok (even steps) or high_ok (odd steps) over the sampling of one
  // step. Step k holds from clock 3 + 16k to 18 + 16k after test rises.
  task automatic session(input logic mode_pin, input int bad_step, output logic got_pass);
    mode = mode_pin;
    @(negedge clk) test = 1'b1;
    run_to(2);
    check("released early", amux_en, 1'b0);
    run_to(1);
    for (int step = 0; step < 5; step++) begin
      run_to(8);
      check_state(step, mode_pin);
      low_ok  = !(step == bad_step && step % 2 == 0);
      high_ok = !(step == bad_step && step % 2 == 1);
      run_to(6);
      check_state(step, mode_pin);
      run_to(1);
      low_ok  = 1'b1;
      high_ok = 1'b1;
      run_to(1);
    end
    check_state(5, mode_pin);
    got_pass = pass;
  endtask

  logic got_pass;

  initial begin
    // PASS-THROUGH WITHOUT A CLOCK
    // test goes from unknown to low, as it does while vddl rises.
    #1 test = 1'b0;
    #10;
    for (int m = 0; m < 2; m++) begin
      mode = m[0];
      #5;
      check("idle mode_eff", mode_eff, m[0]);
      check("idle mode_sense", mode_sense, m[0]);
      check("idle amux_en", amux_en, 1'b0);
      check("idle pass", pass, 1'b0);
      check("idle done", done, 1'b0);
    end

    // NO CLOCK IN TEST MODE
    test = 1'b1;
    #2000;
    check("no clock done", done, 1'b0);
    check("no clock mode_eff", mode_eff, mode);
    test = 1'b0;
    #10;

    // GOOD RUN, THEN EACH STEP OUT OF THE WINDOW
    clk_on = 1'b1;
    session(1'b1, -1, got_pass);
    check("good pass", got_pass, 1'b1);
    for (int bad = 0; bad < 5; bad++) begin
      test = 1'b0;
      #(PERIOD / 3);
      check("reset done", done, 1'b0);
      check("reset pass", pass, 1'b0);
      check("reset amux_en", amux_en, 1'b0);
      session(bad[0], bad, got_pass);
      check($sformatf("step %0d out, pass", bad), got_pass, 1'b0);
    end

    // TEST FALLING MID-RUN
    test = 1'b0;
    #100;
    mode = 1'b1;
    @(negedge clk) test = 1'b1;
    run_to(30);
    clk_on = 1'b0;
    test = 1'b0;
    #1;
    check("mid-run reset mode_eff", mode_eff, 1'b1);
    check("mid-run reset amux_en", amux_en, 1'b0);
    check("mid-run reset done", done, 1'b0);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
