// One-vector wrapper of ld_seq for the d_cosim co-simulation.
module ld_seq_cosim (
  input  logic [4:0] seq_in,   // clk test mode low_ok high_ok
  output logic [7:0] seq_out   // mode_eff mode_sense check_ref amux_sel[1:0] amux_en pass done
);

  ld_seq seq (
    .clk        (seq_in[4]),
    .test       (seq_in[3]),
    .mode       (seq_in[2]),
    .low_ok     (seq_in[1]),
    .high_ok    (seq_in[0]),
    .mode_eff   (seq_out[7]),
    .mode_sense (seq_out[6]),
    .check_ref  (seq_out[5]),
    .amux_sel   (seq_out[4:3]),
    .amux_en    (seq_out[2]),
    .pass       (seq_out[1]),
    .done       (seq_out[0])
  );

endmodule
