// Drives the driver's real-number model with a stepped tone or an envelope file.
`timescale 1ns / 1ps

module ld_model_tb;

  localparam real Z0 = 50.0;

  real  rfin_i = 0.0, rfin_q = 0.0, rfout_i, rfout_q, atest;
  real  vddl = 1.2, iref = 50e-6;
  logic mode = 1'b1, test = 1'b0, clk = 1'b0, pass, done;

  ledge_drive_model dut (.*);

  function automatic real dbm(input real amplitude);
    return 10.0 * $log10(amplitude * amplitude / (2.0 * Z0) / 1e-3);
  endfunction

  function automatic real amplitude(input real power_dbm);
    return $sqrt(2.0 * Z0 * 1e-3 * 10.0 ** (power_dbm / 10.0));
  endfunction

  // STEPPED TONE
  // One reading a level, after the bias has settled in the chosen mode.
  task automatic sweep(input string path, input real pin_start, input real pin_stop, input real pin_step);
    int  out, levels;
    real pin;
    out = $fopen(path, "w");
    if (out == 0) $fatal(1, "cannot write %s", path);
    $fdisplay(out, "pin_dbm pout_dbm phase_rad");
    levels = $rtoi((pin_stop - pin_start) / pin_step + 0.5);
    for (int k = 0; k <= levels; k++) begin
      pin = pin_start + k * pin_step;
      rfin_i = amplitude(pin);
      rfin_q = 0.0;
      #1;
      $fdisplay(out, "%.6f %.6f %.8f", pin, dbm($sqrt(rfout_i ** 2 + rfout_q ** 2)), $atan2(rfout_q, rfout_i));
    end
    $fclose(out);
  endtask

  // ENVELOPE
  // Each line of the input holds the I and Q of the incident wave in volts, one sample a
  // nanosecond of model time, and the output gets the load voltage's I and Q.
  task automatic envelope(input string in_path, input string out_path);
    int  in, out, count, line;
    real i, q;
    in = $fopen(in_path, "r");
    if (in == 0) $fatal(1, "cannot read %s", in_path);
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "cannot write %s", out_path);
    line = 0;
    while (!$feof(in)) begin
      count = $fscanf(in, "%f %f\n", i, q);
      line++;
      if (count == -1) break;
      if (count != 2) $fatal(1, "%s:%0d: expected two numbers", in_path, line);
      rfin_i = i;
      rfin_q = q;
      #1;
      $fdisplay(out, "%.9e %.9e", rfout_i, rfout_q);
    end
    $fclose(in);
    $fclose(out);
  endtask

  string path, in_path;
  real   pin_start, pin_stop, pin_step;
  int    mode_pin;

  initial begin
    if (!$value$plusargs("mode=%d", mode_pin)) $fatal(1, "no +mode");
    mode = mode_pin[0];
    if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out");
    #500;
    if ($value$plusargs("envelope=%s", in_path)) envelope(in_path, path);
    else if ($value$plusargs("pin_start=%f", pin_start) && $value$plusargs("pin_stop=%f", pin_stop)
             && $value$plusargs("pin_step=%f", pin_step))
      sweep(path, pin_start, pin_stop, pin_step);
    else $fatal(1, "give +envelope or +pin_start, +pin_stop and +pin_step");
    $display("model run done");
    $finish;
  end

endmodule
