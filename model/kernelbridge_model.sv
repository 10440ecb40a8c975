// Real-number model of kernelbridge: amplifier, trim DAC and comparator around the SAR
module kernelbridge_model (
    input  logic       clk,
    input  logic       en,
    input  real        vin,
    output real        out,
    output logic       done,
    output logic [5:0] trim,

    input  real        gain,
    input  real        pole_hz,
    input  real        vref,
    input  real        vos_out_mv,
    input  real        cal_step_mv,
    input  real        bit_step0_mv,
    input  real        bit_step1_mv,
    input  real        bit_step2_mv,
    input  real        bit_step3_mv,
    input  real        bit_step4_mv,
    input  real        bit_step5_mv,
    input  real        comp_offset_mv
);

  timeunit 1ns;
  timeprecision 1ps;

  localparam real TwoPi = 6.283185307179586;

  logic cal;
  logic cmp_en;
  logic q = 1'b0;

  sar_cal sar (.clk(clk), .en(en), .q(q), .done(done), .cal(cal), .cmp_en(cmp_en), .trim(trim));

  // trim DAC against the mid code, at OUT
  real trim_mv;
  always @* begin
    trim_mv = trim[0] * bit_step0_mv + trim[1] * bit_step1_mv + trim[2] * bit_step2_mv
            + trim[3] * bit_step3_mv + trim[4] * bit_step4_mv + (trim[5] - 1.0) * bit_step5_mv;
  end

  // settled output, inputs shorted and HALF on while CAL is high
  real target;
  always @* begin
    if (cal) target = vref + 1.0e-3 * (vos_out_mv + cal_step_mv + trim_mv);
    else target = vref + 1.0e-3 * (vos_out_mv + trim_mv) + gain * vin;
  end

  // One pole. The settled value only changes on a clock edge or when the bench moves an input,
  // so we step OUT at those events, relaxing it towards the value that held since the last one.
  // This is exact for a piecewise-constant input and needs no time step of its own.
  real settled;
  realtime last_update = 0.0;
  initial begin
    out = 0.0;
    settled = 0.0;
  end

  task automatic relax();
    out = settled + (out - settled) * $exp(-($realtime - last_update) * 1.0e-9 * TwoPi * pole_hz);
    last_update = $realtime;
  endtask

  always @(target) begin
    relax();
    settled = target;
  end

  // comparator, clocked while CLK is low
  always @(posedge clk or negedge clk) begin
    relax();
    // also catches the value set at time zero, before the block above was waiting
    settled = target;
    if (!clk && cmp_en) q <= (out - vref) * 1.0e3 > comp_offset_mv;
  end

endmodule
