// Calibrates every parameter set of +params=FILE in turn (tools/yield.py writes the file and reads the set lines)
module model_yield;

  timeunit 1ns;
  timeprecision 1ps;

  localparam string Columns =
      "seed gain pole_hz vref vos_out_mv cal_step_mv bit_step0_mv bit_step1_mv bit_step2_mv bit_step3_mv bit_step4_mv bit_step5_mv comp_offset_mv";
  localparam int CycleLimit = 24;

  logic clk = 1'b0;
  logic en = 1'b0;
  real vin = 0.0;
  real out;
  logic done;
  logic [5:0] trim;

  real gain = 7.943, pole_hz = 16.0e6, vref = 0.8, vos_out_mv = 0.0, cal_step_mv = 0.0;
  real comp_offset_mv = 0.0;
  real bit_step0_mv = 0.0, bit_step1_mv = 0.0, bit_step2_mv = 0.0;
  real bit_step3_mv = 0.0, bit_step4_mv = 0.0, bit_step5_mv = 0.0;

  kernelbridge_model dut (
      .clk(clk), .en(en), .vin(vin), .out(out), .done(done), .trim(trim),
      .gain(gain), .pole_hz(pole_hz), .vref(vref),
      .vos_out_mv(vos_out_mv), .cal_step_mv(cal_step_mv),
      .bit_step0_mv(bit_step0_mv), .bit_step1_mv(bit_step1_mv), .bit_step2_mv(bit_step2_mv),
      .bit_step3_mv(bit_step3_mv), .bit_step4_mv(bit_step4_mv), .bit_step5_mv(bit_step5_mv),
      .comp_offset_mv(comp_offset_mv)
  );

  always #500 clk = ~clk;

  initial begin
    string path, line;
    integer file, fields, seed, cycles, sets;
    realtime enable_at;
    real done_us;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "missing plusarg +params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    if ($fgets(line, file) == 0 || line != {Columns, "\n"})
      $fatal(1, "%s: the first line must name the columns '%s'", path, Columns);

    sets = 0;
    while ($fgets(line, file) != 0) begin
      fields = $sscanf(line, "%d %f %f %f %f %f %f %f %f %f %f %f %f", seed, gain, pole_hz, vref,
                       vos_out_mv, cal_step_mv, bit_step0_mv, bit_step1_mv, bit_step2_mv,
                       bit_step3_mv, bit_step4_mv, bit_step5_mv, comp_offset_mv);
      if (fields != 13) $fatal(1, "%s: %0d fields in '%s', 13 expected", path, fields, line);

      // EN low between sets resets the SAR
      @(negedge clk);
      en = 1'b0;
      repeat (2) @(posedge clk);
      @(negedge clk);
      en = 1'b1;
      enable_at = $realtime;

      cycles = 0;
      while (!done && cycles < CycleLimit) begin
        @(posedge clk);
        #1;
        cycles = cycles + 1;
      end
      done_us = done ? ($realtime - 1.0 - enable_at) * 1.0e-3 : -1.0;

      // OUT settles with CAL low before it is read
      repeat (2) @(posedge clk);
      #1;
      $display("set %0d %0d %.6f %.3f", seed, trim, (out - vref) / gain * 1.0e3, done_us);
      sets = sets + 1;
    end
    $fclose(file);
    $display("sets %0d", sets);
    $finish(0);
  end

endmodule
