`timescale 1ps / 1fs

module tb_response;

  foslogfilter_harness harness ();

  initial begin
    real tone;
    harness.trim = harness.code_argument();
    harness.temp_c = harness.real_argument("temp", 27.0);
    tone = harness.real_argument("freq", 4.6e6);

    harness.measure_dc();
    harness.measure_tone(tone);

    $display("lpf_gain = %.9e", harness.gain[0]);
    $display("hpf_gain = %.9e", harness.gain[1]);
    for (int k = 1; k <= 4; k++) $display("bpf%0d_gain = %.9e", k, harness.gain[k + 1]);
    $display("lpf_dc_gain = %.9e", harness.dc_gain);
    $finish(0);
  end

endmodule
