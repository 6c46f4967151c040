`timescale 1ns/1ps
// Reset test of the sinc3 decimator for Icarus: no output bit may be x or z after reset
module reset_tb;

  localparam realtime HALF_PERIOD = 97.65625;
  localparam int RATIO = 128;

  logic clk = 1'bx;
  logic rst_n = 1'bx;
  logic ready = 1'bx;
  logic q = 1'bx;
  logic signed [22:0] dout;
  logic valid, first_valid;

  sinc3 dut (
    .clk(clk), .rst_n(rst_n), .ready(ready), .q(q),
    .dout(dout), .valid(valid), .first_valid(first_valid)
  );

  // every output bit that was ever x or z
  logic [24:0] unknown = '0;
  int checks = 0;
  int words = 0;
  bit first_seen = 1'b0;

  function automatic string name(int k);
    if (k == 0) return "first_valid";
    if (k == 1) return "valid";
    return $sformatf("dout[%0d]", k - 2);
  endfunction

  task automatic check(string where);
    logic [24:0] outputs;
    outputs = {dout, valid, first_valid};
    checks++;
    for (int k = 0; k < 25; k++)
      if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) begin
        if (!unknown[k]) $display("%s unknown %s", name(k), where);
        unknown[k] = 1'b1;
      end
  endtask

  task automatic cycle(string where);
    #(HALF_PERIOD) clk = 1'b1;
    check(where);
    #(HALF_PERIOD) clk = 1'b0;
    check(where);
  endtask

  int bits;
  int lfsr = 32'h1;

  initial begin
    // reset asserted with the clock and every input unknown
    #5 rst_n = 1'b0;
    #1 check("at reset");
    repeat (3) begin
      #(HALF_PERIOD) check("with the clock unknown");
    end

    // the clock toggles through x while ready and q stay unknown
    repeat (4) begin
      #(HALF_PERIOD) clk = 1'b1;
      check("with ready and q unknown");
      #(HALF_PERIOD) clk = 1'bx;
      check("with ready and q unknown");
      #(HALF_PERIOD) clk = 1'b0;
      check("with ready and q unknown");
    end
    repeat (4) cycle("with ready and q unknown");

    // clean start: ready low, then high with a pseudo-random bitstream
    ready = 1'b0;
    q = 1'b0;
    repeat (2) cycle("with reset held and ready low");
    #2 rst_n = 1'b1;
    repeat (3) cycle("after reset with ready low");
    ready = 1'b1;
    for (int n = 0; n < 5 * RATIO; n++) begin
      #(HALF_PERIOD - 1) clk = 1'b1;
      check("after the clean start");
      #2 q = lfsr[0];
      lfsr = {1'b0, lfsr[31:1]} ^ (lfsr[0] ? 32'h80200003 : 32'h0);
      #(HALF_PERIOD - 2) clk = 1'b0;
      #1 check("after the clean start");
      if (valid === 1'b1) words++;
      if (first_valid === 1'b1) first_seen = 1'b1;
    end

    // a start that gives no word leaves the outputs untested
    if (words < 4 || !first_seen) begin
      $display("FAIL: %0d words after the clean start, first_valid %s", words, first_seen ? "seen" : "never seen");
      $finish;
    end

    bits = 0;
    for (int k = 0; k < 25; k++) bits += unknown[k];
    $display("checks %0d, words %0d", checks, words);
    $display("unknown_bits = %0d", bits);
    $finish;
  end

endmodule
