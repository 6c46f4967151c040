// Third-order CIC decimator by 128 for the modulator bitstream.
// Every register runs on the falling clock edge, half a period away from the rising edge that changes q.
// Three integrators sum the +1/-1 stream at the clock rate, and every 128th sample three combs take
// differences of the last one, so each word is the sinc3-weighted sum of the last 382 bits.
// Full scale is +-2^21, so words are 23 bits wide and the integrators may wrap.
module sinc3 #(
  parameter int RATIO_LOG2 = 7,
  parameter int WIDTH      = 3 * RATIO_LOG2 + 2
) (
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic                    ready,
  input  logic                    q,
  output logic signed [WIDTH-1:0] dout,
  output logic                    valid,
  output logic                    first_valid
);

  logic signed [WIDTH-1:0] integ1, integ2, integ3;
  logic signed [WIDTH-1:0] comb1_last, comb2_last, comb3_last;
  logic signed [WIDTH-1:0] sample, sum1, sum2, sum3, diff1, diff2, diff3;
  logic [RATIO_LOG2-1:0]   phase;
  logic [1:0]              words;

  // integrators, the new sample included
  assign sample = q ? WIDTH'(1) : -WIDTH'(1);
  assign sum1   = integ1 + sample;
  assign sum2   = integ2 + sum1;
  assign sum3   = integ3 + sum2;

  // combs at the output rate
  assign diff1 = sum3 - comb1_last;
  assign diff2 = diff1 - comb2_last;
  assign diff3 = diff2 - comb3_last;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integ1      <= '0;
      integ2      <= '0;
      integ3      <= '0;
      comb1_last  <= '0;
      comb2_last  <= '0;
      comb3_last  <= '0;
      phase       <= '0;
      words       <= '0;
      dout        <= '0;
      valid       <= 1'b0;
      first_valid <= 1'b0;
    end else if (!ready) begin
      integ1      <= '0;
      integ2      <= '0;
      integ3      <= '0;
      comb1_last  <= '0;
      comb2_last  <= '0;
      comb3_last  <= '0;
      phase       <= '0;
      words       <= '0;
      valid       <= 1'b0;
      first_valid <= 1'b0;
    end else begin
      integ1 <= sum1;
      integ2 <= sum2;
      integ3 <= sum3;
      phase  <= phase + 1'b1;
      valid  <= &phase;

      if (&phase) begin
        comb1_last <= sum3;
        comb2_last <= diff1;
        comb3_last <= diff2;
        dout       <= diff3;

        // the third word is the first whose whole window follows ready
        if (words != 2'd3) words <= words + 1'b1;
        if (words == 2'd2) first_valid <= 1'b1;
      end
    end
  end

endmodule
