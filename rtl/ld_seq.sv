// Mode multiplexer and five-step bias self-test sequencer.
module ld_seq (
  input  logic       clk,
  input  logic       test,
  input  logic       mode,
  input  logic       low_ok,
  input  logic       high_ok,
  output logic       mode_eff,
  output logic       mode_sense,
  output logic       check_ref,
  output logic [1:0] amux_sel,
  output logic       amux_en,
  output logic       pass,
  output logic       done
);

  localparam logic [2:0] STEP_REF   = 3'd0;
  localparam logic [2:0] STEP_HIGH1 = 3'd1;
  localparam logic [2:0] STEP_HIGH2 = 3'd2;
  localparam logic [2:0] STEP_LOW1  = 3'd3;
  localparam logic [2:0] STEP_LOW2  = 3'd4;
  localparam logic [2:0] STEP_DONE  = 3'd5;

  localparam logic [1:0] SEL_SENSE1 = 2'd0;
  localparam logic [1:0] SEL_SENSE2 = 2'd1;
  localparam logic [1:0] SEL_VDET   = 2'd2;

  // TEST SYNCHRONISER
  // test low clears the flops at once, so the sequencer resets without a clock.
  logic [1:0] test_sync;
  logic       run_n;

  always_ff @(posedge clk or negedge test) begin
    if (!test) test_sync <= 2'b00;
    else       test_sync <= {test_sync[0], 1'b1};
  end

  assign run_n = test_sync[1];

  // WINDOW SYNCHRONISERS
  // The comparators are asynchronous to clk, so a step's sample reads them as
  // they were two clocks before its sixteenth edge.
  logic [1:0] low_sync;
  logic [1:0] high_sync;

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      low_sync  <= 2'b00;
      high_sync <= 2'b00;
    end else begin
      low_sync  <= {low_sync[0], low_ok};
      high_sync <= {high_sync[0], high_ok};
    end
  end

  // STEP AND WAIT COUNTER
  logic [2:0] step;
  logic [2:0] step_next;
  logic [3:0] wait_count;
  logic       sample;
  logic       all_ok;
  logic       all_ok_next;
  logic       en_q;

  assign sample      = (step != STEP_DONE) && (wait_count == 4'd15);
  assign step_next   = sample ? step + 3'd1 : step;
  assign all_ok_next = sample ? (all_ok && low_sync[1] && high_sync[1]) : all_ok;

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      step       <= STEP_REF;
      wait_count <= 4'd0;
      all_ok     <= 1'b1;
    end else begin
      step   <= step_next;
      all_ok <= all_ok_next;
      // The count starts once step 0 shows, so that it lasts 16 clocks as the others do.
      if (en_q && step != STEP_DONE) wait_count <= wait_count + 4'd1;
    end
  end

  // STEP OUTPUTS
  // mode_sense has flops of its own, so that the sense load does not follow a
  // stuck mode_eff. They hold inverted values to stop synthesis merging them
  // with the mode_eff flops.
  logic       eff_force;
  logic       eff_high;
  logic       sense_free;
  logic       sense_low;
  logic       force_next;
  logic       high_next;
  logic       ref_q;
  logic [1:0] sel_q;
  logic       pass_q;
  logic       done_q;

  assign force_next = (step_next != STEP_REF) && (step_next != STEP_DONE);
  assign high_next  = (step_next == STEP_HIGH1) || (step_next == STEP_HIGH2);

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      eff_force   <= 1'b0;
      eff_high    <= 1'b0;
      sense_free  <= 1'b1;
      sense_low   <= 1'b1;
      ref_q       <= 1'b0;
      sel_q       <= SEL_SENSE1;
      en_q        <= 1'b0;
      pass_q      <= 1'b0;
      done_q      <= 1'b0;
    end else begin
      eff_force   <= force_next;
      eff_high    <= high_next;
      sense_free  <= !force_next;
      sense_low   <= !high_next;
      ref_q       <= step_next == STEP_REF;
      en_q        <= 1'b1;
      done_q      <= step_next == STEP_DONE;
      pass_q      <= (step_next == STEP_DONE) && all_ok_next;
      case (step_next)
        STEP_HIGH1, STEP_LOW1: sel_q <= SEL_SENSE1;
        STEP_HIGH2, STEP_LOW2: sel_q <= SEL_SENSE2;
        STEP_DONE:             sel_q <= SEL_VDET;
        default:               sel_q <= SEL_SENSE1;
      endcase
    end
  end

  // OUTPUTS
  // test gates every output as well as resetting the flops, so the outputs
  // take their idle values with no clock edge, even in a simulation that
  // starts with test low.
  assign mode_eff   = (test && eff_force) ? eff_high : mode;
  assign mode_sense = (test && !sense_free) ? !sense_low : mode;
  assign check_ref  = test && ref_q;
  assign amux_sel   = test ? sel_q : SEL_SENSE1;
  assign amux_en    = test && en_q;
  assign pass       = test && pass_q;
  assign done       = test && done_q;

endmodule
