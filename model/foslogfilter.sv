`timescale 1ps / 1fs

module foslogfilter_model #(
  parameter string params = "",
  parameter real step_s = 200e-12
) (
  input real vin,
  input logic [4:0] trim,
  input real temp_c,
  output real lpf,
  output real hpf,
  output real bpf1,
  output real bpf2,
  output real bpf3,
  output real bpf4
);

  localparam int STAGES = 5;
  localparam int SETS = 3;
  localparam int BITS = 5;
  localparam int OUTPUTS = 6;
  localparam int NAMES = SETS * (6 + STAGES * (BITS + 11));

  // designed copies of the pickoffs in the top level (ratio, next)
  // the diode is ratio units wide, the feedback copy one unit and the next-stage copy next units
  function automatic real designed_ratio(input int k);
    case (k)
      1: return 3.0;
      2: return 2.0;
      default: return 1.0;
    endcase
  endfunction

  function automatic real designed_next(input int k);
    case (k)
      3: return 0.5;
      4: return 0.25;
      default: return 1.0;
    endcase
  endfunction

  // parameter file
  string expected [0:NAMES-1];
  real value [0:NAMES-1];
  bit seen [0:NAMES-1];

  function automatic bit finite(input real v);
    return (v == v) && (v - v == 0.0);
  endfunction

  function automatic int name_index(input string name);
    for (int n = 0; n < NAMES; n++)
      if (expected[n] == name) return n;
    return -1;
  endfunction

  task automatic list_names;
    int n;
    n = 0;
    for (int i = 0; i < SETS; i++) begin
      expected[n++] = $sformatf("temp_t%0d", i);
      expected[n++] = $sformatf("input_gm_t%0d", i);
      expected[n++] = $sformatf("mirror_ratio_t%0d", i);
      expected[n++] = $sformatf("hpf_ratio_t%0d", i);
      expected[n++] = $sformatf("input_lag_s_t%0d", i);
      expected[n++] = $sformatf("mirror_lag_s_t%0d", i);
      for (int k = 1; k <= STAGES; k++) begin
        expected[n++] = $sformatf("ia%0d_base_t%0d", k, i);
        for (int b = 0; b < BITS; b++)
          expected[n++] = $sformatf("ia%0d_bit%0d_t%0d", k, b, i);
        expected[n++] = $sformatf("int%0d_unity_per_amp_t%0d", k, i);
        expected[n++] = $sformatf("int%0d_unity_offset_t%0d", k, i);
        expected[n++] = $sformatf("int%0d_loss_ratio_t%0d", k, i);
        expected[n++] = $sformatf("int%0d_loss_charge_t%0d", k, i);
        expected[n++] = $sformatf("int%0d_lead_s_t%0d", k, i);
        expected[n++] = $sformatf("int%0d_lead_charge_t%0d", k, i);
        expected[n++] = $sformatf("pick%0d_feedback_t%0d", k, i);
        expected[n++] = $sformatf("pick%0d_next_t%0d", k, i);
        expected[n++] = $sformatf("pick%0d_lead_s_t%0d", k, i);
        expected[n++] = $sformatf("pick%0d_lead_charge_t%0d", k, i);
      end
    end
    if (n != NAMES) $fatal(1, "model: %0d parameter names listed, %0d expected", n, NAMES);
  endtask

  task automatic read_parameters(input string path);
    int fd, line_number, count, n;
    string line, name, token, extra;
    real v;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open parameter file '%s'", path);
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      count = $sscanf(line, "%s %s %s", name, token, extra);
      if (count <= 0) continue;
      if (name[0] == "#") continue;
      if (count != 2) $fatal(1, "model: %s line %0d is not 'name value': %s", path, line_number, line);
      if ($sscanf(token, "%f%s", v, extra) != 1)
        $fatal(1, "model: %s line %0d has no number: %s", path, line_number, line);
      if (!finite(v)) $fatal(1, "model: %s line %0d is not finite: %s", path, line_number, line);
      n = name_index(name);
      if (n < 0) $fatal(1, "model: %s line %0d names an unknown parameter '%s'", path, line_number, name);
      if (seen[n]) $fatal(1, "model: %s line %0d repeats '%s'", path, line_number, name);
      value[n] = v;
      seen[n] = 1;
    end
    $fclose(fd);

    for (int m = 0; m < NAMES; m++)
      if (!seen[m]) $fatal(1, "model: %s has no '%s'", path, expected[m]);
    for (int i = 1; i < SETS; i++)
      if (!(lookup($sformatf("temp_t%0d", i)) > lookup($sformatf("temp_t%0d", i - 1))))
        $fatal(1, "model: %s has temperatures that do not rise", path);
    for (int i = 0; i < SETS; i++)
      if (lookup($sformatf("input_lag_s_t%0d", i)) < 0.0 || lookup($sformatf("mirror_lag_s_t%0d", i)) < 0.0)
        $fatal(1, "model: %s has a negative input or mirror lag", path);
  endtask

  function automatic real lookup(input string name);
    int n;
    n = name_index(name);
    if (n < 0) $fatal(1, "model: no parameter '%s'", name);
    return value[n];
  endfunction

  // piecewise linear in temperature, end values held outside
  function automatic real at_temperature(input string stem);
    real low, high, share;
    if (temp_c <= lookup("temp_t0")) return lookup({stem, "_t0"});
    if (temp_c >= lookup($sformatf("temp_t%0d", SETS - 1))) return lookup($sformatf("%s_t%0d", stem, SETS - 1));
    for (int i = 1; i < SETS; i++) begin
      low = lookup($sformatf("temp_t%0d", i - 1));
      high = lookup($sformatf("temp_t%0d", i));
      if (temp_c <= high) begin
        share = (temp_c - low) / (high - low);
        return lookup($sformatf("%s_t%0d", stem, i - 1)) * (1.0 - share)
             + lookup($sformatf("%s_t%0d", stem, i)) * share;
      end
    end
    return lookup($sformatf("%s_t%0d", stem, SETS - 1));
  endfunction

  // stage coefficients at the present code and temperature
  real unity [1:STAGES];
  real loss [1:STAGES];
  real integrator_lead [1:STAGES];
  real pickoff_lead [1:STAGES];
  real feedback [1:STAGES];
  real next [1:STAGES];
  real input_gm, mirror_ratio, hpf_ratio, input_lag, mirror_lag;

  task automatic stage_coefficients;
    real ia;
    for (int k = 1; k <= STAGES; k++) begin
      ia = at_temperature($sformatf("ia%0d_base", k));
      for (int b = 0; b < BITS; b++)
        if (trim[b]) ia += at_temperature($sformatf("ia%0d_bit%0d", k, b));
      // the unity-gain frequency and the loss follow the code: a current that does not scale with I_A (base
      // current, junction leakage) adds an offset to w and a share of 1 / I_A to the loss
      unity[k] = ia * at_temperature($sformatf("int%0d_unity_per_amp", k))
               + at_temperature($sformatf("int%0d_unity_offset", k));
      loss[k] = at_temperature($sformatf("int%0d_loss_ratio", k))
              + at_temperature($sformatf("int%0d_loss_charge", k)) / ia;

      // a lead set by a parasitic capacitance over a transconductance follows 1 / I_A with the code
      integrator_lead[k] = at_temperature($sformatf("int%0d_lead_s", k))
                         + at_temperature($sformatf("int%0d_lead_charge", k)) / ia;
      pickoff_lead[k] = at_temperature($sformatf("pick%0d_lead_s", k))
                      + at_temperature($sformatf("pick%0d_lead_charge", k)) / ia;
      feedback[k] = at_temperature($sformatf("pick%0d_feedback", k)) / designed_ratio(k);
      next[k] = at_temperature($sformatf("pick%0d_next", k)) * designed_next(k) / designed_ratio(k);
    end
    input_gm = at_temperature("input_gm");
    mirror_ratio = at_temperature("mirror_ratio");
    hpf_ratio = at_temperature("hpf_ratio");
    input_lag = at_temperature("input_lag_s");
    mirror_lag = at_temperature("mirror_lag_s");
  endtask

  // signal flow graph at one state and input
  // the states x_k are the integrator output currents, and integrator k obeys
  //   dx_k/dt = w_k (i_k - loss_k x_k), w_k = I_A,k(code, T) unity_per_amp_k + unity_offset_k,
  //   loss_k = loss_ratio_k + loss_charge_k / I_A,k
  // with i_1 the summing-node current and i_k = next_(k-1) c_(k-1) further on. each pickoff copies
  //   c_k = x_k - (lead_int_k + lead_pick_k) dx_k/dt
  // forward at next_k and back, crossed, at feedback_k, so i_1 = input_gm vin - sum of feedback_k c_k.
  // lpf = mirror_ratio next_5 c_5, hpf = hpf_ratio i_1 and bpf_k = x_k - lead_int_k dx_k/dt.
  // vin here has passed the input stage's roll-off, and lpf passes the mirror's after the graph
  real graph_x [1:STAGES];
  real graph_u;
  real graph_d [1:STAGES];
  real graph_copy [1:STAGES];
  real graph_y [0:OUTPUTS-1];
  real graph_sum, graph_residual;

  task automatic evaluate_graph(input real d1);
    graph_d[1] = d1;
    for (int k = 1; k <= STAGES; k++) begin
      graph_copy[k] = graph_x[k] - (integrator_lead[k] + pickoff_lead[k]) * graph_d[k];
      if (k < STAGES)
        graph_d[k + 1] = unity[k + 1] * (next[k] * graph_copy[k] - loss[k + 1] * graph_x[k + 1]);
    end

    graph_sum = input_gm * graph_u;
    for (int k = 1; k <= STAGES; k++)
      graph_sum -= feedback[k] * graph_copy[k];
    graph_residual = unity[1] * (graph_sum - loss[1] * graph_x[1]) - d1;

    graph_y[0] = mirror_ratio * next[STAGES] * graph_copy[STAGES];
    graph_y[1] = hpf_ratio * graph_sum;
    for (int k = 1; k < STAGES; k++)
      graph_y[k + 1] = graph_x[k] - integrator_lead[k] * graph_d[k];
  endtask

  // the lead terms put dx_1/dt into the summing node through every copy. every quantity of the
  // chain is affine in dx_1/dt, so two trial passes give its exact value and a third pass the rest
  task automatic solve_graph;
    real r0, r1;
    evaluate_graph(0.0);
    r0 = graph_residual;
    evaluate_graph(1.0);
    r1 = graph_residual;
    if (r0 == r1) $fatal(1, "model: the lead terms leave the summing node without a solution");
    evaluate_graph(r0 / (r0 - r1));
  endtask

  // linear state equations dx/dt = A x + B vin, y = C x + D vin
  real a [1:STAGES][1:STAGES];
  real b [1:STAGES];
  real c [0:OUTPUTS-1][1:STAGES];
  real d [0:OUTPUTS-1];

  task automatic state_equations;
    for (int j = 1; j <= STAGES; j++) begin
      for (int k = 1; k <= STAGES; k++) graph_x[k] = (k == j) ? 1.0 : 0.0;
      graph_u = 0.0;
      solve_graph();
      for (int k = 1; k <= STAGES; k++) a[k][j] = graph_d[k];
      for (int o = 0; o < OUTPUTS; o++) c[o][j] = graph_y[o];
    end

    for (int k = 1; k <= STAGES; k++) graph_x[k] = 0.0;
    graph_u = 1.0;
    solve_graph();
    for (int k = 1; k <= STAGES; k++) b[k] = graph_d[k];
    for (int o = 0; o < OUTPUTS; o++) d[o] = graph_y[o];
  endtask

  // classical RK4 at a step h of 200 ps, vin a straight line between the samples at both ends
  // at 4.6 MHz (w h = 5.8e-3) RK4 leaves (w h)^5 / 120 = 5e-14 a step, and the straight-line input
  // (w h)^2 / 12 = 2.8e-6 in magnitude (2.4e-5 dB, 1.3e-3 or 0.011 dB at 100 MHz). deep in the
  // hpf's stopband the difference at the summing node magnifies it (2e-4 of the hpf at 1 MHz, 66 dB
  // down). vin is taken at the end of each step, so a testbench that drives it half a step earlier
  // adds half a step of pure delay (0.17 degrees at 4.6 MHz) and no magnitude error.
  //
  // the step is linear in the state and both input samples, so it is composed once per code and
  // temperature as x(t + h) = P x(t) + g0 vin(t) + g1 vin(t + h). icarus runs a loop over arrays
  // some twenty times slower than the written-out products below.
  real rk_x [1:STAGES];
  real rk_rate [1:4][1:STAGES];
  real rk_trial [1:STAGES];
  real rk_next [1:STAGES];

  task automatic rk4_slope(input int stage, input real u);
    for (int k = 1; k <= STAGES; k++) begin
      rk_rate[stage][k] = b[k] * u;
      for (int j = 1; j <= STAGES; j++) rk_rate[stage][k] += a[k][j] * rk_trial[j];
    end
  endtask

  task automatic rk4_step(input real u0, input real u1);
    real h, middle;
    h = step_s;
    middle = 0.5 * (u0 + u1);

    for (int k = 1; k <= STAGES; k++) rk_trial[k] = rk_x[k];
    rk4_slope(1, u0);
    for (int k = 1; k <= STAGES; k++) rk_trial[k] = rk_x[k] + 0.5 * h * rk_rate[1][k];
    rk4_slope(2, middle);
    for (int k = 1; k <= STAGES; k++) rk_trial[k] = rk_x[k] + 0.5 * h * rk_rate[2][k];
    rk4_slope(3, middle);
    for (int k = 1; k <= STAGES; k++) rk_trial[k] = rk_x[k] + h * rk_rate[3][k];
    rk4_slope(4, u1);

    for (int k = 1; k <= STAGES; k++)
      rk_next[k] = rk_x[k] + h / 6.0 * (rk_rate[1][k] + 2.0 * rk_rate[2][k] + 2.0 * rk_rate[3][k] + rk_rate[4][k]);
  endtask

  real p [1:STAGES][1:STAGES];
  real g0 [1:STAGES];
  real g1 [1:STAGES];

  task automatic step_matrices;
    for (int j = 1; j <= STAGES; j++) begin
      for (int k = 1; k <= STAGES; k++) rk_x[k] = (k == j) ? 1.0 : 0.0;
      rk4_step(0.0, 0.0);
      for (int k = 1; k <= STAGES; k++) p[k][j] = rk_next[k];
    end

    for (int k = 1; k <= STAGES; k++) rk_x[k] = 0.0;
    rk4_step(1.0, 0.0);
    for (int k = 1; k <= STAGES; k++) g0[k] = rk_next[k];
    rk4_step(0.0, 1.0);
    for (int k = 1; k <= STAGES; k++) g1[k] = rk_next[k];
  endtask

  // one-pole roll-off y' = (u - y) / lag over one step, exact for u a straight line between samples
  function automatic real lag_step(input real y, input real u0, input real u1, input real lag);
    real decay;
    if (lag <= 0.0) return u1;
    decay = $exp(-step_s / lag);
    return decay * (y - u0) + u1 - (u1 - u0) * lag * (1.0 - decay) / step_s;
  endfunction

  // state and outputs
  real x [1:STAGES];
  real input_current, input_current_last;
  real lpf_current, lpf_current_last, lpf_filtered;
  real x_next [1:STAGES];
  real vin_last;
  bit loaded, ready;
  logic [4:0] trim_used;
  real temp_used;

  function automatic real not_a_number();
    return $bitstoreal(64'h7ff8_0000_0000_0000);
  endfunction

  // the input stage's roll-off acts on vin ahead of the graph, and the output mirror's on the lpf
  task advance(input real vin0, input real vin1);
    real u0, u1;
    u0 = input_current_last;
    u1 = lag_step(input_current_last, vin0, vin1, input_lag);
    input_current_last = u1;

    x_next[1] = p[1][1] * x[1] + p[1][2] * x[2] + p[1][3] * x[3] + p[1][4] * x[4] + p[1][5] * x[5] + g0[1] * u0 + g1[1] * u1;
    x_next[2] = p[2][1] * x[1] + p[2][2] * x[2] + p[2][3] * x[3] + p[2][4] * x[4] + p[2][5] * x[5] + g0[2] * u0 + g1[2] * u1;
    x_next[3] = p[3][1] * x[1] + p[3][2] * x[2] + p[3][3] * x[3] + p[3][4] * x[4] + p[3][5] * x[5] + g0[3] * u0 + g1[3] * u1;
    x_next[4] = p[4][1] * x[1] + p[4][2] * x[2] + p[4][3] * x[3] + p[4][4] * x[4] + p[4][5] * x[5] + g0[4] * u0 + g1[4] * u1;
    x_next[5] = p[5][1] * x[1] + p[5][2] * x[2] + p[5][3] * x[3] + p[5][4] * x[4] + p[5][5] * x[5] + g0[5] * u0 + g1[5] * u1;
    x[1] = x_next[1];
    x[2] = x_next[2];
    x[3] = x_next[3];
    x[4] = x_next[4];
    x[5] = x_next[5];

    lpf_current = c[0][1] * x[1] + c[0][2] * x[2] + c[0][3] * x[3] + c[0][4] * x[4] + c[0][5] * x[5] + d[0] * u1;
    lpf_filtered = lag_step(lpf_filtered, lpf_current_last, lpf_current, mirror_lag);
    lpf_current_last = lpf_current;
    lpf = lpf_filtered;
    hpf  = c[1][1] * x[1] + c[1][2] * x[2] + c[1][3] * x[3] + c[1][4] * x[4] + c[1][5] * x[5] + d[1] * u1;
    bpf1 = c[2][1] * x[1] + c[2][2] * x[2] + c[2][3] * x[3] + c[2][4] * x[4] + c[2][5] * x[5] + d[2] * u1;
    bpf2 = c[3][1] * x[1] + c[3][2] * x[2] + c[3][3] * x[3] + c[3][4] * x[4] + c[3][5] * x[5] + d[3] * u1;
    bpf3 = c[4][1] * x[1] + c[4][2] * x[2] + c[4][3] * x[3] + c[4][4] * x[4] + c[4][5] * x[5] + d[4] * u1;
    bpf4 = c[5][1] * x[1] + c[5][2] * x[2] + c[5][3] * x[3] + c[5][4] * x[4] + c[5][5] * x[5] + d[5] * u1;
  endtask

  // an unknown trim code shows as NaN on every output and holds the state at zero, so that a
  // testbench that reads the outputs cannot mistake it for a response
  task hold_unknown;
    for (int k = 1; k <= STAGES; k++) x[k] = 0.0;
    input_current_last = 0.0;
    lpf_current_last = 0.0;
    lpf_filtered = 0.0;
    lpf = not_a_number();
    hpf = lpf;
    bpf1 = lpf;
    bpf2 = lpf;
    bpf3 = lpf;
    bpf4 = lpf;
  endtask

  // load once, then follow the code and the temperature
  initial begin
    string path;
    for (int k = 1; k <= STAGES; k++) x[k] = 0.0;
    vin_last = 0.0;
    input_current_last = 0.0;
    lpf_current_last = 0.0;
    lpf_filtered = 0.0;
    if (!$value$plusargs("params=%s", path)) path = params;
    if (path == "") $fatal(1, "model: no parameter file, give +params=PATH");
    list_names();
    read_parameters(path);
    loaded = 1;
  end

  // the code and the temperature are taken up at the next step
  always begin
    #(step_s * 1.0e12);
    if (loaded && (trim !== trim_used || temp_c != temp_used)) begin
      trim_used = trim;
      temp_used = temp_c;
      ready = !$isunknown(trim);
      if (ready) begin
        stage_coefficients();
        state_equations();
        step_matrices();
      end
    end
    if (ready) advance(vin_last, vin);
    else hold_unknown();
    vin_last = vin;
  end

endmodule

// drive and measurement shared by the testbenches
// it sits in this file because each testbench is built from this file and its own only
module foslogfilter_harness;

  localparam real PI = 3.14159265358979323846;
  localparam real step = 200e-12;
  localparam real amplitude = 0.1;
  localparam int settle_steps = 15000;
  localparam int hold_steps = 2500;
  localparam int windows = 40;
  localparam real window_s = 0.5e-6;
  localparam real settle_tolerance = 1.0e-6;
  localparam int OUTPUTS = 6;

  real vin, temp_c;
  logic [4:0] trim;
  real lpf, hpf, bpf1, bpf2, bpf3, bpf4;

  foslogfilter_model #(.step_s(step)) dut (
    .vin(vin), .trim(trim), .temp_c(temp_c),
    .lpf(lpf), .hpf(hpf), .bpf1(bpf1), .bpf2(bpf2), .bpf3(bpf3), .bpf4(bpf4)
  );

  string output_names [0:OUTPUTS-1];
  real sample [0:OUTPUTS-1];
  real gain [0:OUTPUTS-1];
  real dc_gain;
  real level, frequency;
  longint count;
  bit started;

  initial begin
    output_names[0] = "lpf";
    output_names[1] = "hpf";
    output_names[2] = "bpf1";
    output_names[3] = "bpf2";
    output_names[4] = "bpf3";
    output_names[5] = "bpf4";
    vin = 0.0;
    level = 0.0;
    frequency = 0.0;
    count = 0;
  end

  // plusargs
  function automatic int code_argument();
    int code;
    if (!$value$plusargs("code=%d", code)) code = 16;
    if (code < 0 || code > 31) $fatal(1, "harness: no trim code %0d", code);
    return code;
  endfunction

  function automatic real real_argument(input string name, input real fallback);
    real v;
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) return fallback;
    if ($sscanf(text, "%f%s", v, text) != 1) $fatal(1, "harness: +%s is not a number", name);
    return v;
  endfunction

  function automatic bit finite(input real v);
    return (v == v) && (v - v == 0.0);
  endfunction

  function automatic real magnitude(input real v);
    return (v < 0.0) ? -v : v;
  endfunction

  // vin is driven half a step after each model step and the outputs are read there, so that no
  // sample races the model
  real phase;

  task tick;
    if (!started) begin
      started = 1;
      #(step * 0.5e12);
    end
    phase = 2.0 * PI * frequency * step * count;
    vin = (frequency > 0.0) ? amplitude * $sin(phase) : level;
    count++;
    #(step * 1.0e12);
    sample[0] = lpf;
    sample[1] = hpf;
    sample[2] = bpf1;
    sample[3] = bpf2;
    sample[4] = bpf3;
    sample[5] = bpf4;
    if (!(finite(lpf) && finite(hpf) && finite(bpf1) && finite(bpf2) && finite(bpf3) && finite(bpf4)))
      for (int o = 0; o < OUTPUTS; o++)
        if (!finite(sample[o])) $fatal(1, "harness: %s is not a number at step %0d", output_names[o], count);
  endtask

  task automatic run(input int steps);
    for (int n = 0; n < steps; n++) tick();
  endtask

  // dc reference, lpf only
  // 3 us of settling is over 17 time constants of the slowest butterworth pole at code 0 of the
  // slowest corner. a response that still moves then gets more holds, up to a count.
  task automatic measure_dc;
    real previous;
    frequency = 0.0;
    level = amplitude;
    run(settle_steps);
    for (int n = 0; n < windows; n++) begin
      previous = sample[0];
      run(hold_steps);
      if (magnitude(sample[0] - previous) <= settle_tolerance * magnitude(sample[0])) begin
        dc_gain = sample[0] / amplitude;
        return;
      end
    end
    $fatal(1, "harness: lpf has not settled at DC after %0d holds (%g against %g)", windows, sample[0], previous);
  endtask

  // amplitude of every output at one tone, by least squares on the sine and cosine of the tone
  // that drove each sample, over a whole number of periods
  real window_gain [0:OUTPUTS-1];
  real ys [0:OUTPUTS-1];
  real yc [0:OUTPUTS-1];

  task automatic correlate(input int samples);
    real sine, cosine, ss, cc, sc, determinant, in_phase, quadrature;
    ss = 0.0;
    cc = 0.0;
    sc = 0.0;
    for (int o = 0; o < OUTPUTS; o++) begin
      ys[o] = 0.0;
      yc[o] = 0.0;
    end

    for (int n = 0; n < samples; n++) begin
      tick();
      sine = $sin(phase);
      cosine = $cos(phase);
      ss += sine * sine;
      cc += cosine * cosine;
      sc += sine * cosine;
      ys[0] += sample[0] * sine;
      ys[1] += sample[1] * sine;
      ys[2] += sample[2] * sine;
      ys[3] += sample[3] * sine;
      ys[4] += sample[4] * sine;
      ys[5] += sample[5] * sine;
      yc[0] += sample[0] * cosine;
      yc[1] += sample[1] * cosine;
      yc[2] += sample[2] * cosine;
      yc[3] += sample[3] * cosine;
      yc[4] += sample[4] * cosine;
      yc[5] += sample[5] * cosine;
    end

    determinant = ss * cc - sc * sc;
    for (int o = 0; o < OUTPUTS; o++) begin
      in_phase = (ys[o] * cc - yc[o] * sc) / determinant;
      quadrature = (yc[o] * ss - ys[o] * sc) / determinant;
      window_gain[o] = $sqrt(in_phase * in_phase + quadrature * quadrature) / amplitude;
    end
  endtask

  // two windows in a row must agree within a millionth of the largest output, or the response
  // has not settled yet
  task automatic measure_tone(input real tone);
    int periods, samples;
    real largest;
    bit agree;
    if (!(tone > 0.0) || tone * step > 0.25) $fatal(1, "harness: no tone at %g Hz", tone);
    frequency = tone;
    count = 0;
    periods = $rtoi($ceil(window_s * tone));
    samples = $rtoi(periods / (tone * step) + 0.5);
    run(settle_steps);
    correlate(samples);

    for (int n = 1; n < windows; n++) begin
      for (int o = 0; o < OUTPUTS; o++) gain[o] = window_gain[o];
      correlate(samples);
      largest = 0.0;
      for (int o = 0; o < OUTPUTS; o++)
        if (window_gain[o] > largest) largest = window_gain[o];
      agree = 1;
      for (int o = 0; o < OUTPUTS; o++)
        if (!(magnitude(window_gain[o] - gain[o]) <= settle_tolerance * largest)) agree = 0;
      if (agree) begin
        for (int o = 0; o < OUTPUTS; o++) gain[o] = window_gain[o];
        return;
      end
    end
    $fatal(1, "harness: the response to %g Hz has not settled after %0d windows", tone, windows);
  endtask

endmodule
