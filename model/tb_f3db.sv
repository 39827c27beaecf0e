`timescale 1ps / 1fs

module tb_f3db;

  localparam real TARGET_DB = -3.0103;
  localparam real LOW_HZ = 1.0e6;
  localparam real HIGH_HZ = 20.0e6;
  localparam int HALVINGS = 12;

  foslogfilter_harness harness ();

  // bisection in log frequency on a 20:1 bracket
  // twelve halvings leave a bracket of 0.073%, and the crossing is interpolated in log frequency
  // inside it
  initial begin
    real low, high, middle, low_db, high_db, middle_db, share;
    harness.trim = harness.code_argument();
    harness.temp_c = harness.real_argument("temp", 27.0);

    harness.measure_dc();

    low = LOW_HZ;
    high = HIGH_HZ;
    harness.measure_tone(low);
    low_db = 20.0 * $log10(harness.gain[0] / harness.dc_gain);
    harness.measure_tone(high);
    high_db = 20.0 * $log10(harness.gain[0] / harness.dc_gain);
    if (!(low_db > TARGET_DB && high_db < TARGET_DB))
      $fatal(1, "tb_f3db: the lpf does not cross %.4f dB between %g and %g Hz (%.4f and %.4f dB)",
             TARGET_DB, low, high, low_db, high_db);

    for (int n = 0; n < HALVINGS; n++) begin
      middle = $sqrt(low * high);
      harness.measure_tone(middle);
      middle_db = 20.0 * $log10(harness.gain[0] / harness.dc_gain);
      if (middle_db > TARGET_DB) begin
        low = middle;
        low_db = middle_db;
      end else begin
        high = middle;
        high_db = middle_db;
      end
    end

    share = (low_db - TARGET_DB) / (low_db - high_db);
    $display("lpf_f3db_hz = %.6f", $exp($ln(low) + share * ($ln(high) - $ln(low))));
    $finish(0);
  end

endmodule
