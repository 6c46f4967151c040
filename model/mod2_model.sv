`timescale 1fs / 1fs
// Real-number model of the modulator, with the ports of mod2 and its power-down behaviour.
// Each integrator is an active-RC stage whose OTA output moves at its unity-gain frequency toward the
// output that its input error asks for, and we step these state equations finely between events.
// The comparator decides on the rising edge and q follows after the decision delay. The DAC takes q
// at the falling edge and its pulse runs through the clock low time, moved only by the driver's edges.
module mod2_model (
  input  real  vdd,
  input  real  vss,
  input  real  vinp,
  input  real  vinn,
  input  real  vrefp,
  input  real  vrefn,
  input  real  vcm,
  input  logic clk,
  input  logic en,
  output logic q,
  output logic ready
);

  localparam int  RELEASE_EDGE   = 5;            // wake chain length
  localparam real MAX_STEP       = 195.3125e-9 / 256;
  localparam int  ERROR_POINTS   = 49;           // OTA error tables over x = -1.2 V to 1.2 V
  localparam real ERROR_X0       = -1.2;
  localparam real ERROR_DX       = 0.05;
  localparam int  ERROR_CURRENTS = 5;            // at -20, -10, 0, 10 and 20 uA out of each side
  localparam real ERROR_I0       = -20e-6;
  localparam real ERROR_DI       = 10e-6;

  // parameters
  real scalar [string];
  real tables [string][$];

  real rin [2], rin_vc1 [2], rin_vc2 [2], cap [2];
  real leg_refp [2], leg_refp_slope [2], leg_refn [2], leg_refn_slope [2], leg_cm [2];
  real ideal [2], omega [2], noise_rms [2];
  real error_table [2][ERROR_CURRENTS][ERROR_POINTS];
  real dac_delay, dac_width_q1, dac_width_q0, comp_offset, comp_delay, tie_band;
  bit  noise_on;

  // state
  real x [2];            // differential outputs, x1p - x1n and x2p - x2n
  real vs [2];           // differential summing nodes
  real carry [2];        // rounding carried by the compensated sum
  longint last_fs;       // time the state belongs to
  real p_last, n_last;   // input sides at the last event, from vcm
  real dac;              // +1 or -1 while a pulse drives the references, 0 in the vcm phase
  bit  released, pulse_q;
  int  rising_edges;
  longint unsigned seed;
  int  ties;
  real x_edge [2];       // outputs at the last decision, for benches

  function automatic real get(string name);
    if (!scalar.exists(name)) $fatal(1, "mod2_model: parameter %s is missing", name);
    return scalar[name];
  endfunction

  task automatic read_parameters();
    string path, line, name, word;
    int fd, position, start;
    real value;
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "mod2_model: no +model_params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "mod2_model: can't open %s", path);
    while ($fgets(line, fd) != 0) begin
      real values [$];
      name = "";
      position = 0;
      while (position < line.len()) begin
        while (position < line.len() && line[position] inside {" ", "\t", "\n", "\r"}) position++;
        start = position;
        while (position < line.len() && !(line[position] inside {" ", "\t", "\n", "\r"})) position++;
        if (position == start) break;
        word = line.substr(start, position - 1);
        if (name == "") begin
          if (word[0] == "#") break;
          name = word;
        end else if (word != "=") begin
          if ($sscanf(word, "%f", value) != 1) $fatal(1, "mod2_model: %s: unreadable value %s", name, word);
          values.push_back(value);
        end
      end
      if (name == "") continue;
      if (values.size() == 0) $fatal(1, "mod2_model: %s has no value", name);
      if (values.size() == 1) scalar[name] = values[0];
      else tables[name] = values;
    end
    $fclose(fd);

    for (int stage = 0; stage < 2; stage++) begin
      string n = $sformatf("%0d", stage + 1);
      rin[stage]            = get({"rin", n, "_ohm"});
      rin_vc1[stage]        = get({"rin", n, "_vc1"});
      rin_vc2[stage]        = get({"rin", n, "_vc2"});
      cap[stage]            = get({"c", n, "_f"});
      leg_refp[stage]       = get({"dac", n, "_refp_ohm"});
      leg_refp_slope[stage] = get({"dac", n, "_refp_ohm_per_v"});
      leg_refn[stage]       = get({"dac", n, "_refn_ohm"});
      leg_refn_slope[stage] = get({"dac", n, "_refn_ohm_per_v"});
      leg_cm[stage]         = get({"dac", n, "_cm_ohm"});
      ideal[stage]          = get({"ota", n, "_ideal"});
      omega[stage]          = 2 * 3.141592653589793 * get({"ota", n, "_ugf_hz"});
      noise_rms[stage]      = get({"noise", n, "_vrms"});
      for (int row = 0; row < ERROR_CURRENTS; row++) begin
        string key = {"ota", n, "_error_v_", $sformatf("%0d", row)};
        if (ideal[stage] != 0) continue;
        if (!tables.exists(key) || tables[key].size() != ERROR_POINTS)
          $fatal(1, "mod2_model: %s is missing or has the wrong length", key);
        foreach (error_table[stage][row][k]) error_table[stage][row][k] = tables[key][k];
      end
    end
    dac_delay    = get("dac_delay_ns") * 1e-9;
    dac_width_q1 = get("dac_width_error_q1_ns") * 1e-9;
    dac_width_q0 = get("dac_width_error_q0_ns") * 1e-9;
    comp_offset  = get("comp_offset_v");
    comp_delay   = get("comp_delay_ns");
    if (comp_delay < 0 || dac_delay < 0 || dac_delay + dac_width_q1 < 0 || dac_delay + dac_width_q0 < 0)
      $fatal(1, "mod2_model: a comparator or DAC delay is negative");

    noise_on = !$test$plusargs("model_quiet");
    if (!$value$plusargs("model_seed=%d", seed)) seed = 64'd5120;
    if (!$value$plusargs("model_tie_band=%f", tie_band)) tie_band = 0;
  endtask

  // xorshift and Box-Muller, so runs repeat on every simulator
  function automatic real uniform();
    seed ^= seed << 13;
    seed ^= seed >> 7;
    seed ^= seed << 17;
    return (real'(seed >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gauss();
    return $sqrt(-2 * $ln(uniform())) * $cos(2 * 3.141592653589793 * uniform());
  endfunction

  // resistor law R(V) = R0 (1 + vc1 V + vc2 V^2), V the voltage across it
  function automatic real resistor_current(real across, real r0, real vc1, real vc2);
    return across / (r0 * (1 + vc1 * across + vc2 * across * across));
  endfunction

  // DAC leg, a reference switch in series with the DAC resistor, linear in the voltage across it
  // Voltages here are offsets from vcm, which keeps small inputs clear of rounding at 0.7 V.
  function automatic real leg_current(int stage, real side_sign, real node);
    real reference, r0, slope, across;
    if (dac == 0) return -node / leg_cm[stage];
    // with q = 1 the p side goes to vrefn and the n side to vrefp
    reference = (dac * side_sign > 0) ? vrefn - vcm : vrefp - vcm;
    r0        = (dac * side_sign > 0) ? leg_refn[stage] : leg_refp[stage];
    slope     = (dac * side_sign > 0) ? leg_refn_slope[stage] : leg_refp_slope[stage];
    across    = reference - node;
    return across / (r0 + slope * (across - reference));
  endfunction

  // input error tables, linear between points in x and in output current
  function automatic real ota_error(int stage, real out, real current);
    real column, row, low, high;
    int c, r;
    column = (out - ERROR_X0) / ERROR_DX;
    row    = (current - ERROR_I0) / ERROR_DI;
    c = (column < 0) ? 0 : (column > ERROR_POINTS - 2) ? ERROR_POINTS - 2 : int'($floor(column));
    r = (row < 0) ? 0 : (row > ERROR_CURRENTS - 2) ? ERROR_CURRENTS - 2 : int'($floor(row));
    low  = error_table[stage][r][c] + (column - c) * (error_table[stage][r][c + 1] - error_table[stage][r][c]);
    high = error_table[stage][r + 1][c] + (column - c) * (error_table[stage][r + 1][c + 1] - error_table[stage][r + 1][c]);
    return low + (row - r) * (high - low);
  endfunction

  // summing-node current of a stage, differential, from its input sides and DAC legs
  function automatic real node_current(int stage, real in_p, real in_n, real summing);
    real i_p = resistor_current(in_p - summing / 2, rin[stage], rin_vc1[stage], rin_vc2[stage]) + leg_current(stage, +1, summing / 2);
    real i_n = resistor_current(in_n + summing / 2, rin[stage], rin_vc1[stage], rin_vc2[stage]) + leg_current(stage, -1, -summing / 2);
    return i_p - i_n;
  endfunction

  // state derivatives: dx/dt = w (vs - e(x, i)), C (dvs/dt + dx/dt) = i; an ideal OTA holds vs at 0
  task automatic derivatives(real in_p, real in_n, real noise1, real noise2, real state_x [2], real state_vs [2],
                             output real dx [2], output real dvs [2]);
    real current;
    for (int stage = 0; stage < 2; stage++) begin
      if (stage == 0) current = node_current(0, in_p + noise1 / 2, in_n - noise1 / 2, state_vs[0]);
      else current = node_current(1, (state_x[0] + noise2) / 2, -(state_x[0] + noise2) / 2, state_vs[1]);
      if (ideal[stage] != 0) begin
        dx[stage]  = current / cap[stage];
        dvs[stage] = 0;
      end else begin
        dx[stage]  = omega[stage] * (state_vs[stage] - ota_error(stage, state_x[stage], current / 2));
        dvs[stage] = current / cap[stage] - dx[stage];
      end
    end
  endtask

  // advance the state to the present, input interpolated from the last event, Heun steps
  task automatic advance();
    longint now_fs;
    real span, p_now, n_now, h, p0, p1, n0, n1, noise1, noise2;
    real k1x [2], k1s [2], k2x [2], k2s [2], px [2], ps [2];
    int steps;
    // Time counts in whole femtoseconds, so spans stay exact over long records.
    now_fs  = $time;
    p_now   = vinp - vcm;
    n_now   = vinn - vcm;
    span    = (now_fs - last_fs) * 1e-15;
    if (span > 0 && released) begin
      // With ideal OTAs and no noise the currents are constant or linear between events, where one
      // Heun step is exact and fewer roundings keep long records within 1e-9 of the discrete loop.
      steps = int'($ceil(span / MAX_STEP - 1e-9));
      if (steps < 1 || (ideal[0] != 0 && ideal[1] != 0 && (!noise_on || (noise_rms[0] == 0 && noise_rms[1] == 0)))) steps = 1;
      h = span / steps;
      for (int k = 0; k < steps; k++) begin
        p0 = p_last + (p_now - p_last) * k / steps;
        p1 = p_last + (p_now - p_last) * (k + 1) / steps;
        n0 = n_last + (n_now - n_last) * k / steps;
        n1 = n_last + (n_now - n_last) * (k + 1) / steps;
        // white noise held over the step, with the in-band rms of 20 Hz to 20 kHz
        noise1 = noise_on ? noise_rms[0] / $sqrt(2 * (20e3 - 20) * h) * gauss() : 0;
        noise2 = noise_on ? noise_rms[1] / $sqrt(2 * (20e3 - 20) * h) * gauss() : 0;
        derivatives(p0, n0, noise1, noise2, x, vs, k1x, k1s);
        for (int s = 0; s < 2; s++) begin
          px[s] = x[s] + h * k1x[s];
          ps[s] = vs[s] + h * k1s[s];
        end
        derivatives(p1, n1, noise1, noise2, px, ps, k2x, k2s);
        for (int s = 0; s < 2; s++) begin
          // compensated sum, which keeps rounding from piling up over long records
          begin
            real increment, sum;
            increment = h * (k1x[s] + k2x[s]) / 2 - carry[s];
            sum = x[s] + increment;
            carry[s] = (sum - x[s]) - increment;
            x[s] = sum;
          end
          vs[s] = vs[s] + h * (k1s[s] + k2s[s]) / 2;
        end
      end
    end
    last_fs = now_fs;
    p_last  = p_now;
    n_last  = n_now;
  endtask

  // comparator, with a tie band that the technique check uses
  function automatic bit decide();
    real input_v = x[1] + comp_offset;
    if (input_v < tie_band && input_v > -tie_band) begin
      ties++;
      return 1;
    end
    return input_v > 0;
  endfunction

  initial begin
    read_parameters();
    x = '{0, 0};
    vs = '{0, 0};
    carry = '{0, 0};
    dac = 0;
    released = 0;
    rising_edges = 0;
    ties = 0;
    last_fs = 0;
    p_last = 0;
    n_last = 0;
  end

  // Power-down and the rising edge share one process, so that q and ready have one driver each.
  // While en is low every rising edge repeats the power-down state, which advance() leaves alone.
  always @(posedge clk or negedge en) begin
    if (!en) begin
      advance();
      released = 0;
      rising_edges = 0;
      x = '{0, 0};
      vs = '{0, 0};
      carry = '{0, 0};
      dac = 0;
      q <= 0;
      ready <= 0;
    end else begin
      bit decision;
      advance();
      if (!released) begin
        rising_edges++;
        if (rising_edges == RELEASE_EDGE) begin
          released = 1;
          ready <= 1;
        end
      end
      x_edge = x;
      decision = decide();

      // decision delay, and the end of the pulse after the driver's edge delay
      // The ZERODLY waivers below: both delays come from the parameters and are zero in the
      // technique check's ideal loop, where a zero delay only lets the edge's own process finish first.
      fork
        begin
          /* verilator lint_off ZERODLY */
          #(comp_delay * 1e6);
          /* verilator lint_on ZERODLY */
          if (en) q = decision;
        end
        begin
          /* verilator lint_off ZERODLY */
          #((dac_delay + (pulse_q ? dac_width_q1 : dac_width_q0)) * 1e15);
          /* verilator lint_on ZERODLY */
          advance();
          dac = 0;
        end
      join_none
    end
  end

  // falling edge: the pulse starts after the driver's edge delay, from q as it stands
  always @(negedge clk) begin
    if (en) begin
      bit level;
      level = q;
      advance();
      fork
        begin
          /* verilator lint_off ZERODLY */
          #(dac_delay * 1e15);
          /* verilator lint_on ZERODLY */
          if (en) begin
            advance();
            pulse_q = level;
            dac = level ? 1 : -1;
          end
        end
      join_none
    end
  end

endmodule
