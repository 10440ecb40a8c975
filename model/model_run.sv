// iverilog -g2012 -o model_run.vvp rtl/sar_cal.sv model/kernelbridge_model.sv model/model_run.sv && vvp -n model_run.vvp +gain=7.943 +pole_hz=1.6e7 +vos_out_mv=0 +cal_step_mv=2.8 +bit_step0_mv=-5.6 ... +bit_step5_mv=-179.2 +comp_offset_mv=0 [+vref=0.8]
module model_run;

  timeunit 1ns;
  timeprecision 1ps;

  logic clk = 1'b0;
  logic en = 1'b0;
  real vin = 0.0;
  real out;
  logic done;
  logic [5:0] trim;

  real gain, pole_hz, vref, vos_out_mv, cal_step_mv, comp_offset_mv;
  real bit_step0_mv, bit_step1_mv, bit_step2_mv, bit_step3_mv, bit_step4_mv, bit_step5_mv;
  realtime enable_at, done_at;

  kernelbridge_model dut (
      .clk(clk), .en(en), .vin(vin), .out(out), .done(done), .trim(trim),
      .gain(gain), .pole_hz(pole_hz), .vref(vref),
      .vos_out_mv(vos_out_mv), .cal_step_mv(cal_step_mv),
      .bit_step0_mv(bit_step0_mv), .bit_step1_mv(bit_step1_mv), .bit_step2_mv(bit_step2_mv),
      .bit_step3_mv(bit_step3_mv), .bit_step4_mv(bit_step4_mv), .bit_step5_mv(bit_step5_mv),
      .comp_offset_mv(comp_offset_mv)
  );

  always #500 clk = ~clk;

  task automatic required(input string name, output real value);
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "missing plusarg +%s=", name);
  endtask

  initial begin
    required("gain", gain);
    required("pole_hz", pole_hz);
    required("vos_out_mv", vos_out_mv);
    required("cal_step_mv", cal_step_mv);
    required("bit_step0_mv", bit_step0_mv);
    required("bit_step1_mv", bit_step1_mv);
    required("bit_step2_mv", bit_step2_mv);
    required("bit_step3_mv", bit_step3_mv);
    required("bit_step4_mv", bit_step4_mv);
    required("bit_step5_mv", bit_step5_mv);
    required("comp_offset_mv", comp_offset_mv);
    if (!$value$plusargs("vref=%f", vref)) vref = 0.8;

    #1000;
    en = 1'b1;
    enable_at = $realtime;

    fork
      @(posedge done);
      #40000;
    join_any
    disable fork;
    if (!done) $fatal(1, "no DONE within 40 us of EN");
    done_at = $realtime;

    // OUT settles with CAL low before it is read
    repeat (2) @(posedge clk);
    #1;
    $display("model_code = %0d", trim);
    $display("model_residual_mv = %.6f", (out - vref) / gain * 1.0e3);
    $display("model_done_us = %.3f", (done_at - enable_at) * 1.0e-3);
    $finish(0);
  end

endmodule
