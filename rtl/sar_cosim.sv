// d_cosim wrapper for sar_cal: one input and one output vector, because vlnggen reorders ports
module sar_cosim (
    input  logic [2:0] din,   // {q, en, clk}
    output logic [8:0] dout   // {done, cal, cmp_en, trim[5:0]}
);

  sar_cal sar (
      .clk   (din[0]),
      .en    (din[1]),
      .q     (din[2]),
      .done  (dout[8]),
      .cal   (dout[7]),
      .cmp_en(dout[6]),
      .trim  (dout[5:0])
  );

endmodule
