// Self-checking bench of the real-number model and the SAR, with expected codes from the bench's own DAC sums
module model_tb;

  timeunit 1ns;
  timeprecision 1ps;

  localparam real NominalLsbMv = 5.6;
  localparam real LimitMv = 1.5;
  localparam int CyclesToDone = 12;
  localparam real BudgetUs = 12.5;
  localparam real SpecUs = 16.0;

  logic clk = 1'b0;
  logic en = 1'b0;
  real vin = 0.0;
  real out;
  logic done;
  logic [5:0] trim;

  real gain, pole_hz, vref, vos_out_mv, cal_step_mv, comp_offset_mv;
  real step_mv[6];

  integer failures = 0;
  integer searches = 0;
  integer rises = 0;
  real done_us = -1.0;
  real worst_residual_mv = 0.0;

  kernelbridge_model dut (
      .clk(clk), .en(en), .vin(vin), .out(out), .done(done), .trim(trim),
      .gain(gain), .pole_hz(pole_hz), .vref(vref),
      .vos_out_mv(vos_out_mv), .cal_step_mv(cal_step_mv),
      .bit_step0_mv(step_mv[0]), .bit_step1_mv(step_mv[1]), .bit_step2_mv(step_mv[2]),
      .bit_step3_mv(step_mv[3]), .bit_step4_mv(step_mv[4]), .bit_step5_mv(step_mv[5]),
      .comp_offset_mv(comp_offset_mv)
  );

  always #500 clk = ~clk;

  always @(posedge clk) rises = rises + 1;

  task automatic fail(input string message);
    failures = failures + 1;
    $display("FAIL at %0.3f us: %s", $realtime * 1.0e-3, message);
  endtask

  // the bench's own DAC: OUT shift of a code against the mid code, in mV
  function automatic real dac_mv(input int code);
    real total = 0.0;
    for (int k = 0; k < 6; k++) total += (((code >> k) & 1) - ((32 >> k) & 1)) * step_mv[k];
    return total;
  endfunction

  // code whose residual at OUT with HALF off is smallest
  function automatic int nearest_code(input real offset_mv);
    int best = 0;
    for (int code = 1; code < 64; code++)
      if ($abs(offset_mv + dac_mv(code)) < $abs(offset_mv + dac_mv(best))) best = code;
    return best;
  endfunction

  // code that a binary search reaches on OUT with HALF on, against the comparator's threshold
  function automatic int decided_code(input real offset_mv);
    int code = 0;
    for (int k = 5; k >= 0; k--)
      if (offset_mv + cal_step_mv + dac_mv(code | (1 << k)) > comp_offset_mv) code = code | (1 << k);
    return code;
  endfunction

  // offset at OUT halfway between the residuals of two neighbouring codes, and their spacing
  function automatic real boundary_mv(input int code);
    return -(dac_mv(code) + dac_mv(code + 1)) / 2.0;
  endfunction

  function automatic real width_mv(input int code);
    return dac_mv(code) - dac_mv(code + 1);
  endfunction

  task automatic nominal();
    gain = 7.943;
    pole_hz = 16.0e6;
    vref = 0.8;
    vos_out_mv = 0.0;
    comp_offset_mv = 0.0;
    vin = 0.0;
    for (int k = 0; k < 6; k++) step_mv[k] = -NominalLsbMv * (1 << k);
    cal_step_mv = NominalLsbMv / 2.0;
  endtask

  // OUT with HALF on, checked while the SAR settles at the mid code
  always @(negedge clk) begin
    #1;
    if (en && dut.cal && !dut.cmp_en) begin
      if (trim !== 6'd32)
        fail($sformatf("code %0d while CAL settles, 32 expected", trim));
      else if ($abs((out - vref) * 1.0e3 - (vos_out_mv + cal_step_mv)) > 1.0e-6)
        fail($sformatf("OUT - VREF with CAL high at code 32 is %0.6f mV, %0.6f mV expected",
                       (out - vref) * 1.0e3, vos_out_mv + cal_step_mv));
    end
  end

  task automatic enable_low();
    @(negedge clk);
    en = 1'b0;
    repeat (2) @(posedge clk);
  endtask

  // One calibration with EN rising `phase_ns` after a rising edge of CLK. The code must be the
  // expected one, DONE must rise on the twelfth rising edge, and OUT afterwards must equal the
  // bench's own sum for that code.
  task automatic search(input string name, input real offset_mv, input int expected,
                        input bit in_span = 1'b1, input real phase_ns = 500.0);
    int start;
    realtime enable_at;
    real residual_mv, expected_out_mv;

    enable_low();
    vos_out_mv = offset_mv;
    @(posedge clk);
    #(phase_ns);
    en = 1'b1;
    enable_at = $realtime;
    start = rises;
    searches = searches + 1;

    while (!done && rises - start < 2 * CyclesToDone) begin
      @(posedge clk);
      #1;
    end
    if (!done) begin
      fail($sformatf("%s: no DONE within %0d cycles of EN", name, 2 * CyclesToDone));
      return;
    end
    done_us = ($realtime - 1.0 - enable_at) * 1.0e-3;
    if (rises - start != CyclesToDone)
      fail($sformatf("%s: DONE on rising edge %0d after EN, %0d expected", name, rises - start, CyclesToDone));
    if (done_us > BudgetUs)
      fail($sformatf("%s: DONE %0.3f us after EN, past the %0.1f us budget", name, done_us, BudgetUs));
    if (done_us > SpecUs)
      fail($sformatf("%s: DONE %0.3f us after EN, past the %0.1f us limit", name, done_us, SpecUs));
    if (trim !== expected[5:0])
      fail($sformatf("%s: code %0d, %0d expected (offset %0.3f mV at OUT, comparator %0.3f mV)",
                     name, trim, expected, offset_mv, comp_offset_mv));

    repeat (2) @(posedge clk);
    #1;
    if (!done) fail($sformatf("%s: DONE fell with EN high", name));
    expected_out_mv = offset_mv + dac_mv(trim) + gain * vin * 1.0e3;
    if ($abs((out - vref) * 1.0e3 - expected_out_mv) > 1.0e-6)
      fail($sformatf("%s: OUT - VREF after DONE is %0.6f mV, %0.6f mV expected for code %0d",
                     name, (out - vref) * 1.0e3, expected_out_mv, trim));

    residual_mv = ((out - vref) * 1.0e3 - gain * vin * 1.0e3) / gain;
    $display("%-64s code %2d (expected %2d), residual %8.4f mV, DONE after %0.3f us",
             name, trim, expected, residual_mv, done_us);
    if (in_span) begin
      if ($abs(residual_mv) > $abs(worst_residual_mv)) worst_residual_mv = residual_mv;
      if ($abs(residual_mv) > LimitMv)
        fail($sformatf("%s: residual %0.4f mV at the input, past %0.1f mV", name, residual_mv, LimitMv));
    end
  endtask

  task automatic around_boundary(input string name, input int code);
    real quarter = width_mv(code) / 4.0;
    search($sformatf("%s, a quarter LSB below the %0d/%0d boundary", name, code, code + 1),
           boundary_mv(code) - quarter, nearest_code(boundary_mv(code) - quarter));
    search($sformatf("%s, a quarter LSB above the %0d/%0d boundary", name, code, code + 1),
           boundary_mv(code) + quarter, nearest_code(boundary_mv(code) + quarter));
  endtask

  // a case that only a comparator offset moves off the nearest code
  task automatic shifted_by_comparator(input string name, input real offset_mv);
    int nearest = nearest_code(offset_mv);
    int decided = decided_code(offset_mv);
    if (decided == nearest)
      fail($sformatf("%s: the bench's comparator case does not leave the nearest code %0d", name, nearest));
    search(name, offset_mv, decided);
  endtask

  initial begin
    int held_code;
    real rest_v, step_v, first_v, second_v;

    nominal();
    repeat (2) @(posedge clk);

    // nearest code on an ideal DAC
    search("offset at the mid code", 0.0, nearest_code(0.0));
    around_boundary("ideal DAC", 10);
    around_boundary("ideal DAC", 31);
    around_boundary("ideal DAC", 32);

    // both ends of the span
    around_boundary("bottom of the span", 0);
    around_boundary("top of the span", 62);
    search("centre of code 0", -dac_mv(0), nearest_code(-dac_mv(0)));
    search("centre of code 63", -dac_mv(63), nearest_code(-dac_mv(63)));

    // beyond the span: the code saturates and DONE still rises
    search("offset 250 mV above the span", -dac_mv(63) + 250.0, 63, 1'b0);
    search("offset 250 mV below the span", -dac_mv(0) - 250.0, 0, 1'b0);

    // comparator offsets inside the quarter-LSB margin
    comp_offset_mv = 1.0;
    around_boundary("comparator at +1 mV", 20);
    comp_offset_mv = -1.0;
    around_boundary("comparator at -1 mV", 20);

    // comparator offsets past the margin move the code, as the comparator sees it
    comp_offset_mv = 3.0;
    shifted_by_comparator("comparator at +3 mV, a quarter LSB above the 20/21 boundary",
                          boundary_mv(20) + width_mv(20) / 4.0);
    comp_offset_mv = -3.0;
    shifted_by_comparator("comparator at -3 mV, a quarter LSB below the 20/21 boundary",
                          boundary_mv(20) - width_mv(20) / 4.0);
    comp_offset_mv = 0.0;

    // EN phase against CLK
    search("EN 50 ns after a rising edge", boundary_mv(40) - width_mv(40) / 4.0,
           nearest_code(boundary_mv(40) - width_mv(40) / 4.0), 1'b1, 50.0);
    search("EN 50 ns before a rising edge", boundary_mv(40) + width_mv(40) / 4.0,
           nearest_code(boundary_mv(40) + width_mv(40) / 4.0), 1'b1, 950.0);

    // EN falls in the middle of a search, then a whole search
    enable_low();
    vos_out_mv = -60.0;
    @(negedge clk);
    en = 1'b1;
    repeat (9) @(posedge clk);
    #200;
    if (!dut.cmp_en) fail("the interrupted search had not reached its trials");
    en = 1'b0;
    #1;
    if (done !== 1'b0 || dut.cal !== 1'b0 || dut.cmp_en !== 1'b0 || trim !== 6'd32)
      fail($sformatf("EN low mid-search left done=%b cal=%b cmp_en=%b code %0d", done, dut.cal, dut.cmp_en, trim));
    repeat (2) @(posedge clk);
    search("search after an interrupted one", boundary_mv(44) - width_mv(44) / 4.0,
           nearest_code(boundary_mv(44) - width_mv(44) / 4.0));

    // the code holds while EN stays high, whatever the offset does
    held_code = trim;
    vos_out_mv = vos_out_mv + 30.0;
    repeat (4) @(posedge clk);
    #1;
    if (!done || trim !== held_code[5:0])
      fail($sformatf("code moved from %0d to %0d (done=%b) after DONE", held_code, trim, done));
    vos_out_mv = vos_out_mv - 30.0;
    repeat (2) @(posedge clk);

    // gain and pole after DONE: 10 mV in, the pole lowered to 1 MHz
    pole_hz = 1.0e6;
    #1;
    rest_v = out;
    @(posedge clk);
    vin = 0.01;
    step_v = gain * vin;
    @(negedge clk);
    #1;
    first_v = out - rest_v;
    @(posedge clk);
    #1;
    second_v = out - rest_v;
    if ($abs(first_v - step_v * (1.0 - $exp(-3.141592653589793))) > 1.0e-9)
      fail($sformatf("OUT moved %0.6f mV half a period after a %0.3f mV step, %0.6f mV expected",
                     first_v * 1.0e3, step_v * 1.0e3, step_v * (1.0 - $exp(-3.141592653589793)) * 1.0e3));
    if ($abs(second_v - step_v * (1.0 - $exp(-6.283185307179586))) > 1.0e-9)
      fail($sformatf("OUT moved %0.6f mV a period after a %0.3f mV step, %0.6f mV expected",
                     second_v * 1.0e3, step_v * 1.0e3, step_v * (1.0 - $exp(-6.283185307179586)) * 1.0e3));
    pole_hz = 16.0e6;
    repeat (2) @(posedge clk);
    #1;
    if ($abs((out - rest_v) - step_v) > 1.0e-9)
      fail($sformatf("gain after DONE is %0.5f V/V, %0.5f expected", (out - rest_v) / vin, gain));

    // the inputs are shorted while CAL is high, so a held input leaves the code alone
    search("10 mV held at the input", boundary_mv(24) + width_mv(24) / 4.0,
           nearest_code(boundary_mv(24) + width_mv(24) / 4.0));
    vin = 0.0;

    // a mismatched DAC with HALF at half its own mean LSB
    step_mv[0] = -5.66;
    step_mv[1] = -11.09;
    step_mv[2] = -22.71;
    step_mv[3] = -44.38;
    step_mv[4] = -90.55;
    step_mv[5] = -178.3;
    cal_step_mv = -(step_mv[0] + step_mv[1] + step_mv[2] + step_mv[3] + step_mv[4] + step_mv[5]) / 63.0 / 2.0;
    search("mismatched DAC, centre of code 5", -dac_mv(5), nearest_code(-dac_mv(5)));
    search("mismatched DAC, centre of code 45", -dac_mv(45), nearest_code(-dac_mv(45)));
    around_boundary("mismatched DAC", 40);
    around_boundary("mismatched DAC", 13);
    nominal();

    $display("searches = %0d", searches);
    $display("done_us = %0.3f", done_us);
    $display("worst_residual_mv = %0.4f", worst_residual_mv);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
