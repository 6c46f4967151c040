`timescale 1ns / 1fs
// Technique check: the model with ideal parameters against the discrete-time loop with NTF (1 - z^-1)^2
module technique_tb;

  localparam real    PERIOD   = 195.3125;
  localparam real    FULL     = 0.8;            // differential full scale, V
  localparam real    K1       = 2.0 / 7;
  localparam real    K2       = 1.0 / 3;
  localparam longint UNITS    = 20000;          // reference loop states in units of 1/20000 of full scale
  localparam int     PREAMBLE = 100;
  localparam int     CLOCKS   = 10000;
  localparam int     SEGMENT  = 1000;
  localparam real    LIMIT    = 1e-9;
  localparam real    TIE      = 1e-12;

  real vdd = 1.8, vss = 0, vcm = 0.7, vrefp = 1.1, vrefn = 0.3;
  real u = 0, vinp, vinn;
  logic clk = 0, en = 0;
  logic q [3], ready [3];

  assign vinp = vcm + FULL / 2 * u;
  assign vinn = vcm - FULL / 2 * u;

  // three models, the comparator and driver delay at 0, 0.2 T and 0.4 T
  mod2_model at_zero  (.vdd, .vss, .vinp, .vinn, .vrefp, .vrefn, .vcm, .clk, .en, .q(q[0]), .ready(ready[0]));
  mod2_model at_fifth (.vdd, .vss, .vinp, .vinn, .vrefp, .vrefn, .vcm, .clk, .en, .q(q[1]), .ready(ready[1]));
  mod2_model at_most  (.vdd, .vss, .vinp, .vinn, .vrefp, .vrefn, .vcm, .clk, .en, .q(q[2]), .ready(ready[2]));

  always #(PERIOD / 2) clk = ~clk;

  function automatic real magnitude(real value);
    return value < 0 ? -value : value;
  endfunction

  task automatic sum(inout real total, inout real carry, input real increment);
    real next;
    increment = increment - carry;
    next = total + increment;
    carry = (next - total) - increment;
    total = next;
  endtask

  real inputs [3] = '{0.0137, 0.4321, -0.618};
  int  failures = 0;

  initial begin
    #1;
    at_fifth.comp_delay = 0.2 * PERIOD;
    at_most.comp_delay  = 0.4 * PERIOD;

    foreach (inputs[n]) begin
      longint exact1, exact2, input_units;
      real x1, x2, carry1, carry2, applied, error1, error2, worst, drift;
      int d, bit_errors, delay_errors, ties;
      logic [2:0] bits;

      // power-down, then a wake at the input under test
      en = 0;
      repeat (3) @(negedge clk);
      u = inputs[n];
      en = 1;
      wait (ready[0]);
      repeat (PREAMBLE) @(posedge clk);
      @(negedge clk);

      // Two reference loops start from the model's state, away from the quarter-step lattice of
      // inputs 0 and +-0.5. The exact one runs in integers, in units of 1/20000 of full scale, which
      // every input here fits, and decides the bits, so a tie is an exact zero. The other runs in
      // double precision on the input as applied, and restarts from the model every SEGMENT clocks
      // for the state error: two correct loops round differently, and the second state integrates
      // the first one's rounding, which parts them by about 1e-8 of full scale over 10,000 clocks.
      input_units = longint'(u * UNITS);
      exact1 = longint'(at_zero.x_edge[0] / (FULL * K1) * UNITS);
      exact2 = longint'(at_zero.x_edge[1] / (FULL * K1 * K2) * UNITS);
      applied = ((vinp - vcm) - (vinn - vcm)) / ((vrefp - vcm) - (vrefn - vcm));
      worst = 0;
      drift = 0;
      bit_errors = 0;
      delay_errors = 0;
      ties = 0;

      for (int k = 0; k < CLOCKS; k++) begin
        if (k % SEGMENT == 0) begin
          x1 = at_zero.x_edge[0] / (FULL * K1);
          x2 = at_zero.x_edge[1] / (FULL * K1 * K2);
          carry1 = 0;
          carry2 = 0;
        end
        error1 = magnitude(at_zero.x_edge[0] / (FULL * K1) - x1);
        error2 = magnitude(at_zero.x_edge[1] / (FULL * K1 * K2) - x2);
        if (error1 > worst) worst = error1;
        if (error2 > worst) worst = error2;
        error2 = magnitude(at_zero.x_edge[1] / (FULL * K1 * K2) - real'(exact2) / UNITS);
        if (error2 > drift) drift = error2;

        // a comparator input within 1e-12 of zero is a tie, resolved as the model resolved it
        bits = {q[2], q[1], q[0]};
        if (magnitude(real'(exact2) / UNITS) < TIE) begin
          ties++;
          d = bits[0] ? 1 : -1;
        end else d = (exact2 > 0) ? 1 : -1;
        if (bits[0] != (d > 0)) bit_errors++;
        if (bits[1] != bits[0] || bits[2] != bits[0]) delay_errors++;

        // one clock of the loop with NTF (1 - z^-1)^2
        exact2 = exact2 + exact1 + input_units / 2 - 2 * d * UNITS;
        exact1 = exact1 + input_units - d * UNITS;
        sum(x2, carry2, x1 + applied / 2 - 2 * d);
        sum(x1, carry1, applied - d);
        @(negedge clk);
      end

      $display("technique u = %7.4f: %0d clocks, state error %.1e of full scale (restarts every %0d clocks, %.1e against the exact loop over the record), %0d bits differ, %0d ties, %0d bits move with a 0.2 T or 0.4 T delay",
               u, CLOCKS, worst, SEGMENT, drift, bit_errors, ties, delay_errors);
      if (worst > LIMIT || bit_errors != 0 || delay_errors != 0) failures++;
    end

    $display("technique_failures = %0d", failures);
    $finish;
  end

endmodule
