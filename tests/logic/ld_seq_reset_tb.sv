// Reset test of the sequencer: test low from time zero, with and without a clock.
`timescale 1ns / 1ps

module ld_seq_reset_tb;

  localparam real PERIOD = 33.333;

  // The window's outputs are unknown while the analog blocks start, so they stay x.
  logic       clk = 1'b0;
  logic       clk_on = 1'b0;
  logic       test = 1'b0;
  logic       mode = 1'b0;
  logic       low_ok = 1'bx;
  logic       high_ok = 1'bx;
  logic       mode_eff, mode_sense, check_ref, amux_en, pass, done;
  logic [1:0] amux_sel;

  ld_seq dut (.*);

  always begin
    #(PERIOD / 2);
    if (clk_on) clk = !clk;
  end

  int unknowns = 0;

  task automatic count_unknowns(input string when);
    logic [7:0] outputs;
    outputs = {mode_eff, mode_sense, check_ref, amux_sel, amux_en, pass, done};
    for (int i = 0; i < 8; i++) begin
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknowns++;
    end
    $display("%s: outputs %b", when, outputs);
  endtask

  initial begin
    clk_on = $test$plusargs("clock");
    void'($value$plusargs("mode=%b", mode));
    #1;
    count_unknowns("at 1 ns");
    #(PERIOD * 8);
    count_unknowns("after 8 periods");
    mode = !mode;
    #1;
    count_unknowns("after the mode pin moves");
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
