// Stand-in for sar_cal in the model's parameter deck. The whole kernelbridge netlist stays as it
// is and only this d_cosim library changes, so a seed draws the same mismatch as in the
// calibration run. Each rising CLK edge moves to the next step: CAL stays low through codes 32, 0
// and each single bit, CAL rises at code 32, and the list ends on code 63.
/* verilator lint_off UNUSEDSIGNAL */
module param_sequence (
    input  logic [2:0] din,   // {q, en, clk}; only clk is used
    output logic [8:0] dout   // {done, cal, cmp_en, trim[5:0]}
);

  int unsigned step;

  // the shim starts every variable at a random value
  initial step = 0;

  always_ff @(posedge din[0]) step <= step + 1;

  always_comb
    case (step)
      0, 1, 2: dout = {3'b000, 6'd32};
      3: dout = {3'b000, 6'd0};
      4, 5, 6, 7, 8, 9: dout = {3'b000, 6'(1 << (step - 4))};
      10: dout = {3'b010, 6'd32};
      default: dout = {3'b000, 6'd63};
    endcase

endmodule
/* verilator lint_on UNUSEDSIGNAL */
