`timescale 1ns/1fs
// Self-checking bench of the sinc3 decimator around the real-number model
module sinc3_tb;

  localparam realtime HALF_PERIOD = 97.65625;
  localparam int RATIO = 128;
  localparam int TAPS = 3 * RATIO - 2;
  localparam int FULL_SCALE = 1 << 21;
  localparam int SINE_PERIOD = 48 * RATIO;
  localparam real DC_TOLERANCE = 0.05;
  localparam real DC_RANGE = 0.75;
  localparam int MAX_REPORTS = 20;

  // supplies, references and input
  real vdd = 1.8, vss = 0.0, vcm = 0.7, vrefp = 1.1, vrefn = 0.3;
  real vinp = 0.7, vinn = 0.7;
  real u = 0.0;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic rst_n = 1'b1;
  logic q_model, ready;
  logic direct = 1'b0;
  logic q_direct = 1'b0;
  logic q;
  logic signed [22:0] dout;
  logic valid, first_valid;

  // Full-scale cases drive q from the bench, because a real loop at u = +-1 gives
  // all ones only approximately and the exact +-2^21 check needs a constant window.
  assign q = direct ? q_direct : q_model;

  mod2_model model (
    .vdd(vdd), .vss(vss), .vinp(vinp), .vinn(vinn), .vrefp(vrefp), .vrefn(vrefn), .vcm(vcm),
    .clk(clk), .en(en), .q(q_model), .ready(ready)
  );

  sinc3 dut (
    .clk(clk), .rst_n(rst_n), .ready(ready), .q(q),
    .dout(dout), .valid(valid), .first_valid(first_valid)
  );

  always #(HALF_PERIOD) clk = ~clk;

  // reference state, as the decimator should see it
  int weight[TAPS];
  int bits[TAPS];
  int head = 0;
  int count = 0;
  int run = 0;
  int last_bit = 0;
  int steady = 0;
  int since_valid = 0;
  bit dc_case = 1'b0;
  bit running = 1'b0;

  int failures = 0;
  int words_compared = 0;
  int reports = 0;

  function automatic void report(string what);
    if (reports < MAX_REPORTS) $display("FAIL at %0.1f ns: %s", $realtime, what);
    reports++;
  endfunction

  function automatic void fail(string what);
    failures++;
    report(what);
  endfunction

  function automatic void clear_window();
    for (int k = 0; k < TAPS; k++) bits[k] = 0;
    head = 0;
    count = 0;
    run = 0;
    steady = 0;
    since_valid = 0;
  endfunction

  // sinc3 weights, three boxcars of 128 convolved
  function automatic void make_weights();
    int box[RATIO];
    int pair[2 * RATIO - 1];
    int total;
    for (int k = 0; k < RATIO; k++) box[k] = 1;
    for (int k = 0; k < 2 * RATIO - 1; k++) pair[k] = 0;
    for (int k = 0; k < TAPS; k++) weight[k] = 0;
    for (int i = 0; i < RATIO; i++)
      for (int j = 0; j < RATIO; j++) pair[i + j] += box[i] * box[j];
    for (int i = 0; i < 2 * RATIO - 1; i++)
      for (int j = 0; j < RATIO; j++) weight[i + j] += pair[i] * box[j];

    total = 0;
    for (int k = 0; k < TAPS; k++) total += weight[k];
    if (total != FULL_SCALE) fail($sformatf("weights sum to %0d", total));
    if (weight[0] != 1 || weight[1] != 3 || weight[2] != 6 || weight[RATIO - 1] != RATIO * (RATIO + 1) / 2)
      fail("weights do not start as the triangular numbers");
    for (int k = 0; k < TAPS; k++)
      if (weight[k] != weight[TAPS - 1 - k]) fail($sformatf("weights not symmetric at tap %0d", k));
  endfunction

  // weighted sum of the last TAPS bits, newest first
  function automatic int reference();
    int sum = 0;
    for (int k = 0; k < TAPS; k++) sum += weight[k] * bits[(head - k + TAPS) % TAPS];
    return sum;
  endfunction

  // Every decimator register takes its value on this edge, and q and ready are stable here.
  always @(negedge clk) begin
    if (rst_n !== 1'b1 || ready !== 1'b1) begin
      if (rst_n === 1'b1 && ready !== 1'b0) fail("ready unknown");
      else if (running) fail("ready low while en is high");
      clear_window();
    end else begin
      int value;
      if (q === 1'b1) value = 1;
      else if (q === 1'b0) value = -1;
      else begin
        fail("q unknown");
        value = 0;
      end
      head = (head + 1) % TAPS;
      bits[head] = value;
      run = (count > 0 && value == last_bit) ? run + 1 : 1;
      last_bit = value;
      count++;
      steady++;
      since_valid++;
    end
  end

  // outputs settle after the falling edge, so they are read on the rising one
  always @(posedge clk) begin
    logic expect_valid, expect_first;
    expect_valid = count > 0 && count % RATIO == 0;
    expect_first = count >= 3 * RATIO;

    if (first_valid !== expect_first)
      fail($sformatf("first_valid %b after %0d samples", first_valid, count));

    if (valid !== 1'b1 && valid !== 1'b0) fail("valid unknown");
    else if (valid !== expect_valid) begin
      if (expect_valid) fail($sformatf("no word after %0d samples", count));
      else fail($sformatf("valid after %0d samples", count));
    end

    if (valid === 1'b1) begin
      int expected;
      bit bad;
      expected = reference();
      bad = 1'b0;
      words_compared++;

      if (count > RATIO && since_valid != RATIO) begin
        report($sformatf("words %0d clocks apart", since_valid));
        bad = 1'b1;
      end
      since_valid = 0;

      if (dout !== 23'(expected)) begin
        report($sformatf("word after %0d samples reads %0d, reference %0d", count, dout, expected));
        bad = 1'b1;
      end

      if (run >= TAPS && dout !== 23'(last_bit * FULL_SCALE)) begin
        report($sformatf("full-scale word reads %0d", dout));
        bad = 1'b1;
      end

      // A DC word far from u * 2^21 means a stuck or inverted stream from the model, which
      // the reference would follow. The bound is loose, because the model carries the
      // circuit's gain and offset errors, and past DC_RANGE the loop may overload.
      if (dc_case && steady >= TAPS + 2 * RATIO && count >= 3 * RATIO) begin
        real level;
        level = real'(dout) / real'(FULL_SCALE);
        if (level - u > DC_TOLERANCE || u - level > DC_TOLERANCE) begin
          report($sformatf("word reads %f of full scale at a DC input of %f", level, u));
          bad = 1'b1;
        end
      end

      if (bad) failures++;
    end
  end

  // stimulus changes 2 ns after the rising edge, as the model's q does
  task automatic tick(int clocks);
    repeat (clocks) @(posedge clk);
    #2;
  endtask

  task automatic set_input(real value, bit hold);
    u = value;
    vinp = vcm + 0.4 * value;
    vinn = vcm - 0.4 * value;
    dc_case = hold && value <= DC_RANGE && value >= -DC_RANGE;
    steady = 0;
  endtask

  task automatic wait_ready();
    int waited = 0;
    while (ready !== 1'b1 && waited < 20) begin
      tick(1);
      waited++;
    end
    if (ready !== 1'b1) fail("ready did not rise within 20 clocks of en");
    running = 1'b1;
  endtask

  task automatic stop();
    running = 1'b0;
    en = 1'b0;
  endtask

  task automatic wait_phase(int phase);
    int waited = 0;
    while (count % RATIO != phase && waited < 2 * RATIO) begin
      tick(1);
      waited++;
    end
    if (count % RATIO != phase) fail($sformatf("word phase %0d not reached", phase));
  endtask

  task automatic run_dc(real value, int words);
    set_input(value, 1'b1);
    tick(words * RATIO);
  endtask

  task automatic run_sine(real amplitude, int clocks);
    for (int k = 0; k < clocks; k++) begin
      set_input(amplitude * $sin(2.0 * 3.14159265358979 * k / SINE_PERIOD), 1'b0);
      tick(1);
    end
  endtask

  initial begin
    make_weights();
    clear_window();
    set_input(0.0, 1'b0);

    // Registers start at random values, so reset comes as an edge before the first check.
    #1 rst_n = 1'b0;
    tick(3);
    rst_n = 1'b1;
    tick(2);
    en = 1'b1;
    wait_ready();

    // full scale from the bench, both signs
    direct = 1'b1;
    q_direct = 1'b1;
    tick(8 * RATIO);
    q_direct = 1'b0;
    tick(8 * RATIO);
    direct = 1'b0;

    // 3,200 clocks at |u| >= 0.5 before the mid-record reset
    run_dc(0.75, 13);
    run_dc(-0.6, 12);

    // en dropped mid-word, then a clean restart
    wait_phase(61);
    stop();
    tick(20);
    en = 1'b1;
    wait_ready();

    run_sine(0.5, SINE_PERIOD);

    // asynchronous reset with ready held high
    wait_phase(90);
    running = 1'b0;
    rst_n = 1'b0;
    tick(3);
    rst_n = 1'b1;
    running = 1'b1;

    run_dc(0.0, 10);
    run_dc(0.0137, 10);
    run_dc(0.4321, 10);
    run_dc(-0.618, 10);
    run_dc(0.95, 10);
    run_dc(-0.95, 10);

    stop();
    tick(4);

    $display("failures = %0d", failures);
    $display("words_compared = %0d", words_compared);
    $finish;
  end

endmodule
