`timescale 1ps / 1fs

module tb_trim;

  localparam real TRIM_HZ = 4.6e6;
  localparam real TARGET_DB = -3.0;
  localparam real SEARCH_TEMP = 27.0;
  localparam int CODES = 32;

  foslogfilter_harness harness ();

  real drops [0:CODES-1];
  bit asked [0:CODES-1];

  // the tester's two points at one code, DC reference and the trim tone
  task automatic drop_at(input int code);
    if (!asked[code]) begin
      harness.trim = code;
      harness.measure_dc();
      harness.measure_tone(TRIM_HZ);
      drops[code] = 20.0 * $log10(harness.gain[0] / harness.dc_gain);
      asked[code] = 1;
    end
  endtask

  // MSB first, keep each bit whose code still lies more than 3 dB down, then the nearer of that
  // code and the next to -3 dB, the lower one on a tie
  initial begin
    int code, high;
    if (harness.real_argument("temp", SEARCH_TEMP) != SEARCH_TEMP)
      $fatal(1, "tb_trim: the tester's search runs at %g C only", SEARCH_TEMP);
    harness.temp_c = SEARCH_TEMP;

    code = 0;
    for (int weight = 16; weight >= 1; weight /= 2) begin
      drop_at(code + weight);
      if (drops[code + weight] < TARGET_DB) code += weight;
    end

    high = (code + 1 < CODES) ? code + 1 : CODES - 1;
    drop_at(code);
    drop_at(high);
    if ((drops[high] - TARGET_DB) ** 2 < (drops[code] - TARGET_DB) ** 2) code = high;

    $display("code = %0d", code);
    $display("lpf_drop_db = %.6f", drops[code]);
    $finish(0);
  end

endmodule
