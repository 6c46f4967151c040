`timescale 1ns / 1fs
// Record bench of the model: jittered clock, DC or coherent sine input, one wake, bits to a file
module mod2_bench;

  localparam real PERIOD = 195.3125;
  localparam real FULL   = 0.8;

  real vdd = 1.8, vss = 0, vcm = 0.7, vrefp = 1.1, vrefn = 0.3;
  real vinp = 0.7, vinn = 0.7;
  logic clk = 0, en = 0, q, ready;

  mod2_model dut (.vdd, .vss, .vinp, .vinn, .vrefp, .vrefn, .vcm, .clk, .en, .q, .ready);

  // settings
  real dc_input, amplitude_dbfs, jitter_ps, wake_ns, window_ns, frequency;
  int  clocks, sine_bin, seed;
  string bits_path;
  bit  sine;
  longint unsigned state;

  function automatic real uniform();
    state ^= state << 13;
    state ^= state >> 7;
    state ^= state << 17;
    return (real'(state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gauss();
    return $sqrt(-2 * $ln(uniform())) * $cos(2 * 3.141592653589793 * uniform());
  endfunction

  function automatic real input_at(real time_ns);
    if (!sine) return dc_input;
    return $pow(10, amplitude_dbfs / 20) * $sin(2 * 3.141592653589793 * frequency * time_ns * 1e-9);
  endfunction

  initial begin
    if (!$value$plusargs("clocks=%d", clocks)) $fatal(1, "mod2_bench: no +clocks=N");
    if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "mod2_bench: no +bits=FILE");
    sine = $value$plusargs("sine_bin=%d", sine_bin);
    if (sine && !$value$plusargs("amplitude_dbfs=%f", amplitude_dbfs)) $fatal(1, "mod2_bench: no +amplitude_dbfs");
    if (!sine && !$value$plusargs("dc=%f", dc_input)) $fatal(1, "mod2_bench: give +dc=U or +sine_bin=K");
    if (!$value$plusargs("jitter_ps=%f", jitter_ps)) jitter_ps = 20;
    if (!$value$plusargs("wake_ns=%f", wake_ns)) wake_ns = 101;
    if (!$value$plusargs("window_ns=%f", window_ns)) window_ns = 4000;
    if (!$value$plusargs("clock_seed=%d", seed)) seed = 5120;
    if (wake_ns <= 0 || window_ns <= 0) $fatal(1, "mod2_bench: +wake_ns and +window_ns must be positive");
    state = 64'(seed) * 64'h9E3779B97F4A7C15 + 1;
    frequency = sine_bin / (clocks * PERIOD * 1e-9);
  end

  // clock, first rising edge at 20 ns, every edge moved by its own draw of the jitter
  // The input is updated just ahead of each edge, so the model reads it at the edge.
  // Every delay in this bench is computed from the settings, so Verilator can't tell that none is
  // zero, and its ZERODLY warning is off for this block and the next.
  /* verilator lint_off ZERODLY */
  initial begin
    real next, edge_time, target;
    next = 20;
    #(next - 0.5);
    forever begin
      edge_time = next + jitter_ps * 1e-3 * gauss();
      #(edge_time - $realtime);
      vinp = vcm + FULL / 2 * input_at($realtime);
      vinn = vcm - FULL / 2 * input_at($realtime);
      clk = ~clk;
      next = next + PERIOD / 2;
      target = next - 0.5;
      #(target - $realtime);
    end
  end

  // one wake, then the record from the first falling edge after the window opens
  initial begin
    int fd, taken;
    real x1_peak, x2_peak;
    x1_peak = 0;
    x2_peak = 0;
    #(wake_ns);
    en = 1;
    #(window_ns);
    /* verilator lint_on ZERODLY */
    fd = $fopen(bits_path, "w");
    if (fd == 0) $fatal(1, "mod2_bench: can't write %s", bits_path);
    taken = 0;
    while (taken < clocks) begin
      @(negedge clk);
      $fdisplay(fd, "%0d", q);
      if (dut.x_edge[0] > x1_peak || -dut.x_edge[0] > x1_peak) x1_peak = dut.x_edge[0] > 0 ? dut.x_edge[0] : -dut.x_edge[0];
      if (dut.x_edge[1] > x2_peak || -dut.x_edge[1] > x2_peak) x2_peak = dut.x_edge[1] > 0 ? dut.x_edge[1] : -dut.x_edge[1];
      taken++;
    end
    $fclose(fd);

    // differential swings at the decisions, for the datasheet
    $display("x1_peak_v = %.4f", x1_peak);
    $display("x2_peak_v = %.4f", x2_peak);
    if (!ready) $fatal(1, "mod2_bench: the model never became ready");
    $finish;
  end

endmodule
