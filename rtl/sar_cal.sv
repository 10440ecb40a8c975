// Power-up offset calibration for kernelbridge. Once en has been synchronised, cal is held high
// for three cycles with the trim DAC on its mid code, so the amplifier settles with its inputs
// shorted. A six-step successive-approximation search then sets one trial bit a cycle, MSB first,
// and keeps it when the comparator reports OUT above VREF. The code is frozen with done high until
// en falls, which resets every flop asynchronously.
module sar_cal (
    input  logic       clk,
    input  logic       en,
    input  logic       q,
    output logic       done,
    output logic       cal,
    output logic       cmp_en,
    output logic [5:0] trim
);

  localparam logic [5:0] MidCode = 6'b100000;
  localparam int unsigned SettleCycles = 3;

  logic [1:0] en_sync;
  logic [1:0] settle_count;
  logic [5:0] trial;

  // enable synchroniser
  always_ff @(posedge clk or negedge en) begin
    if (!en) en_sync <= 2'b00;
    else en_sync <= {en_sync[0], 1'b1};
  end

  // sequencer and search
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      done         <= 1'b0;
      cal          <= 1'b0;
      cmp_en       <= 1'b0;
      trim         <= MidCode;
      trial        <= MidCode;
      settle_count <= '0;
    end else if (en_sync[1] && !done) begin
      if (!cal) begin
        cal <= 1'b1;
      end else if (!cmp_en) begin
        if (settle_count == 2'(SettleCycles - 1)) cmp_en <= 1'b1;
        else settle_count <= settle_count + 2'd1;
      end else begin
        // The decision on the current trial bit and the next trial bit share this edge.
        trim  <= (q ? trim : trim & ~trial) | (trial >> 1);
        trial <= trial >> 1;
        if (trial[0]) begin
          done   <= 1'b1;
          cal    <= 1'b0;
          cmp_en <= 1'b0;
        end
      end
    end
  end

endmodule
