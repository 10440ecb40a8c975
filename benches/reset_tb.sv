// Icarus reset test of sar_cal: every flop starts unknown and the comparator answer is unknown
// while EN is low, so any output that reset does not reach shows up as x.
`timescale 1ns / 1ps
module reset_tb;

  logic clk = 1'b0;
  logic en;
  logic q;
  logic done, cal, cmp_en;
  logic [5:0] trim;

  integer unknown_outputs = 0;
  integer search_failures = 0;
  integer done_cycles = -1;
  integer cycles = 0;
  integer start_cycle = 0;
  real target;

  sar_cal dut (.clk(clk), .en(en), .q(q), .done(done), .cal(cal), .cmp_en(cmp_en), .trim(trim));

  always #500 clk = ~clk;

  always @(posedge clk) cycles = cycles + 1;

  // outputs checked in the middle of each low phase, from 10 ns after the first edge of EN
  always @(negedge clk) begin
    #250;
    if ($time > 10 && ^{done, cal, cmp_en, trim} === 1'bx) begin
      unknown_outputs = unknown_outputs + 1;
      $display("unknown output at %0t ns: done=%b cal=%b cmp_en=%b trim=%b", $time, done, cal, cmp_en, trim);
    end
  end

  // the comparator against a target code: OUT sits above VREF while the trim, less HALF's half
  // LSB, is still below the target
  always @(negedge clk) begin
    if (!en) q <= 1'bx;
    else if (cal && cmp_en) q <= ($itor(trim) - 0.5 < target);
  end

  task automatic calibrate(input real code, input integer limit);
    begin
      target = code;
      start_cycle = cycles;
      @(negedge clk) en = 1'b1;
      while (!done && cycles - start_cycle < limit) @(posedge clk);
      #1;
      done_cycles = cycles - start_cycle;
      if (!done) begin
        search_failures = search_failures + 1;
        $display("no DONE within %0d cycles for target %f", limit, code);
      end else if (trim != $rtoi(code + 0.5)) begin
        search_failures = search_failures + 1;
        $display("target %f gave code %0d", code, trim);
      end
      repeat (2) @(posedge clk);
      @(negedge clk) en = 1'b0;
      repeat (2) @(posedge clk);
    end
  endtask

  initial begin
    en = 1'bx;
    q = 1'bx;
    #1 en = 1'b0;
    repeat (3) @(posedge clk);

    calibrate(10.4, 20);
    calibrate(10.6, 20);
    calibrate(0.2, 20);
    calibrate(62.7, 20);
    calibrate(31.45, 20);

    // EN dropped in the middle of a search, then a full search
    target = 40.0;
    @(negedge clk) en = 1'b1;
    repeat (8) @(posedge clk);
    @(negedge clk) en = 1'b0;
    repeat (2) @(posedge clk);
    calibrate(40.3, 20);

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("search_failures = %0d", search_failures);
    $display("done_cycles = %0d", done_cycles);
    $finish;
  end

endmodule
