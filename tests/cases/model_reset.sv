`timescale 1ps / 1fs

module model_reset;

  localparam real PI = 3.14159265358979323846;
  localparam real STEP = 200e-12;
  localparam int UNKNOWN_STEPS = 10;
  localparam int KNOWN_STEPS = 5000;

  real vin, temp_c;
  logic [4:0] trim;
  real lpf, hpf, bpf1, bpf2, bpf3, bpf4;

  foslogfilter_model #(.step_s(STEP)) dut (
    .vin(vin), .trim(trim), .temp_c(temp_c),
    .lpf(lpf), .hpf(hpf), .bpf1(bpf1), .bpf2(bpf2), .bpf3(bpf3), .bpf4(bpf4)
  );

  function automatic bit known(input real v);
    return (v == v) && (v - v == 0.0);
  endfunction

  function automatic int known_outputs();
    return known(lpf) + known(hpf) + known(bpf1) + known(bpf2) + known(bpf3) + known(bpf4);
  endfunction

  // an unknown code must show on every output, and every output must be known from the first
  // step after the code is
  initial begin
    int unknown;
    vin = 0.0;
    temp_c = 27.0;
    trim = 5'bx0z10;
    #(STEP * 0.5e12);

    unknown = 0;
    for (int n = 0; n < UNKNOWN_STEPS; n++) begin
      #(STEP * 1.0e12);
      unknown += 6 - known_outputs();
    end
    if (unknown != 6 * UNKNOWN_STEPS) $fatal(1, "model_reset: an unknown trim code left %0d outputs known",
                                              6 * UNKNOWN_STEPS - unknown);

    trim = 5'd16;
    for (int n = 0; n < KNOWN_STEPS; n++) begin
      vin = 0.1 * $sin(2.0 * PI * 4.6e6 * STEP * n);
      #(STEP * 1.0e12);
      if (known_outputs() != 6)
        $fatal(1, "model_reset: an output is unknown at step %0d: %g %g %g %g %g %g", n, lpf, hpf, bpf1,
               bpf2, bpf3, bpf4);
    end

    $display("unknown_steps = %0d", UNKNOWN_STEPS);
    $display("known_steps = %0d", KNOWN_STEPS);
    $finish(0);
  end

endmodule
