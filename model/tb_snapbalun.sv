// Self-checking testbench of the snapbalun real-number model.
`timescale 1ns / 1ps

module tb_snapbalun;

  localparam real PI = 3.14159265358979323846;
  localparam real F_REF_HZ = 2.44e9;
  localparam real F_LOW_HZ = 2.4e9;
  localparam real F_HIGH_HZ = 2.4835e9;
  localparam int BAND_POINTS = 18;
  localparam int RECORD = 1024;  // two-tone record, samples
  localparam int BIN_LOW = 100;  // IM3 lands on bins 90 and 120, clear of every other product
  localparam int BIN_HIGH = 110;
  localparam int LEVELS = 5;     // 40 to 20 dB below IIP3 in 5 dB steps

  // ALTERNATIVE PARAMETER SET
  // The default set has its peak at 2.44 GHz and G_HB of 0 dB, which would hide a missing
  // band normalisation or an inverted G_HB, so a second instance runs off those values.
  localparam real ALT_F_PEAK_HZ = 2.46e9;
  localparam real ALT_G_LNA_DB = 17.5;
  localparam real ALT_IIP3_DBM = -6.0;

  logic pd;
  real freq_hz;
  real emf_v;
  real out_v, balun_vv, gain_vv, nf_db;
  real alt_out_v, alt_balun_vv, alt_gain_vv, alt_nf_db;

  int misses = 0;        // wrong values in the running test
  int failed_tests = 0;
  int tests = 0;

  snapbalun dut (  // defaults, the known-answer set
    .pd(pd), .freq_hz(freq_hz), .emf_v(emf_v),
    .out_v(out_v), .balun_vv(balun_vv), .gain_vv(gain_vv), .nf_db(nf_db)
  );

  snapbalun #(
    .F_PEAK_HZ(ALT_F_PEAK_HZ), .Q_BAND(8.0), .A_XF_VV(0.55), .AUX_RATIO(0.35), .PHI_DEG(30.0),
    .G_LNA_DB(ALT_G_LNA_DB), .G_HB_DB(1.5), .NF_HB_DB(2.5), .NF_LNA_DB(2.2), .IIP3_DBM(ALT_IIP3_DBM)
  ) dut_alt (
    .pd(pd), .freq_hz(freq_hz), .emf_v(emf_v),
    .out_v(alt_out_v), .balun_vv(alt_balun_vv), .gain_vv(alt_gain_vv), .nf_db(alt_nf_db)
  );

  // CHECKS
  localparam logic [63:0] EXPONENT = 64'h7ff0_0000_0000_0000;

  function automatic bit finite(input real value);
    return ($realtobits(value) & EXPONENT) != EXPONENT;  // all-ones exponent is infinity or NaN
  endfunction

  // Only the first few misses of a test are printed, since a broken model misses on every sample.
  task automatic miss(input string message);
    if (misses < 5)
      $display("  %s", message);
    misses++;
  endtask

  task automatic check_near(input string name, input real value, input real expected,
                            input real tolerance);
    if (!finite(value) || value < expected - tolerance || value > expected + tolerance)
      miss($sformatf("%s = %.6g, expected %.6g +- %.3g", name, value, expected, tolerance));
  endtask

  task automatic check_exact(input string name, input real value, input real expected);
    if (value != expected)
      miss($sformatf("%s = %.9g, expected exactly %.9g", name, value, expected));
  endtask

  task automatic check_outputs();
    if (!finite(out_v) || !finite(balun_vv) || !finite(gain_vv) || !finite(nf_db))
      miss($sformatf("non-finite output at %.6g Hz, %.6g V: %g %g %g %g",
                     freq_hz, emf_v, out_v, balun_vv, gain_vv, nf_db));
    if (!finite(alt_out_v) || !finite(alt_balun_vv) || !finite(alt_gain_vv) || !finite(alt_nf_db))
      miss($sformatf("non-finite alternative output at %.6g Hz, %.6g V: %g %g %g %g",
                     freq_hz, emf_v, alt_out_v, alt_balun_vv, alt_gain_vv, alt_nf_db));
  endtask

  task automatic apply(input logic power_down, input real freq, input real emf);
    pd = power_down;
    freq_hz = freq;
    emf_v = emf;
    #1;
    check_outputs();
  endtask

  task automatic close_test(input string name);
    tests++;
    if (misses == 0) begin
      $display("PASS %s", name);
    end else begin
      $display("FAIL %s (wrong values: %0d)", name, misses);
      failed_tests++;
    end
    misses = 0;
  endtask

  function automatic real db20(input real ratio);
    return 20.0 * $log10(ratio);
  endfunction

  function automatic real gain_of(input bit alt);
    return alt ? alt_gain_vv : gain_vv;
  endfunction

  // Available power of a 50 ohm source whose EMF has this peak amplitude.
  function automatic real available_dbm(input real amplitude);
    return 10.0 * $log10(amplitude ** 2 / (8.0 * 50.0)) + 30.0;
  endfunction

  // KNOWN ANSWER
  task automatic test_known_answer();
    real boost_db;
    apply(1'b0, F_REF_HZ, 0.0);
    check_near("balun_vv", balun_vv, 1.11, 0.01);
    boost_db = db20(balun_vv / 0.7);
    // The exact boost is 4.0125 dB, so 4.01 +- 0.01 holds both it and the rounded 4.0 dB.
    check_near("boost over the bare transformer, dB", boost_db, 4.01, 0.01);
    check_near("gain_vv at 2.44 GHz", gain_vv, 11.110195, 1e-5);
    close_test("known answer: 0.7, 0.6, 15 deg gives 1.11 V/V, 4.0 dB");
  endtask

  // BAND SWEEP
  task automatic test_band(input bit alt, input real f_peak_hz, input real edge_low_db,
                           input real edge_high_db);
    real freq[BAND_POINTS];
    real gain_db[BAND_POINTS];
    real peak_db;
    apply(1'b0, F_REF_HZ, 0.0);
    if (alt)
      check_near("gain at 2.44 GHz / balun_vv G_LNA",
                 alt_gain_vv / (alt_balun_vv * 10.0 ** (ALT_G_LNA_DB / 20.0)), 1.0, 1e-9);
    else
      check_near("gain at 2.44 GHz / balun_vv G_LNA", gain_vv / (balun_vv * 10.0), 1.0, 1e-9);

    apply(1'b0, f_peak_hz, 0.0);
    peak_db = db20(gain_of(alt));

    for (int i = 0; i < BAND_POINTS; i++) begin
      freq[i] = F_LOW_HZ + i * (F_HIGH_HZ - F_LOW_HZ) / (BAND_POINTS - 1);
      apply(1'b0, freq[i], 0.0);
      gain_db[i] = db20(gain_of(alt));
      if (gain_db[i] > peak_db)
        miss($sformatf("gain %.6g dB at %.6g Hz is above the peak", gain_db[i], freq[i]));
    end
    check_near("gain at 2.400 GHz, dB", gain_db[0], edge_low_db, 0.01);
    check_near("gain at 2.4835 GHz, dB", gain_db[BAND_POINTS - 1], edge_high_db, 0.01);

    for (int i = 1; i < BAND_POINTS; i++) begin
      if (freq[i] <= f_peak_hz && gain_db[i] <= gain_db[i - 1])
        miss($sformatf("gain does not rise toward the peak at %.6g Hz", freq[i]));
      if (freq[i - 1] >= f_peak_hz && gain_db[i] >= gain_db[i - 1])
        miss($sformatf("gain does not fall past the peak at %.6g Hz", freq[i]));
    end
    close_test($sformatf("band sweep, peak at %.4g GHz", f_peak_hz / 1e9));
  endtask

  // TWO-TONE
  `include "tone.svh"

  // Tones and IM3 sit on exact bins of the record.
  task automatic two_tone(input bit alt, input real pin_dbm, output real fund_dbm,
                          output real im3_dbm);
    real amplitude, phase_low, phase_high, small_signal;
      amplitude = $sqrt(8.0 * 50.0 * 10.0 ** ((pin_dbm - 30.0) / 10.0));
    apply(1'b0, F_REF_HZ, 0.0);
    small_signal = gain_of(alt);
    for (int n = 0; n < RECORD; n++) begin
      phase_low = 2.0 * PI * BIN_LOW * n / RECORD;
      phase_high = 2.0 * PI * BIN_HIGH * n / RECORD;
      apply(1'b0, F_REF_HZ, amplitude * ($cos(phase_low) + $cos(phase_high)));
      tone_record[n] = alt ? alt_out_v : out_v;
    end

    // Output tones referred to the input through the small-signal gain
    fund_dbm = available_dbm(tone_amplitude(BIN_LOW) / small_signal);
    im3_dbm = available_dbm(tone_amplitude(2 * BIN_LOW - BIN_HIGH) / small_signal);
  endtask

  task automatic test_two_tone(input bit alt, input real iip3_dbm);
    real pin, fund, im3, lowest_pin, lowest_fund, lowest_im3;
    real sum_pin, sum_pin2, sum_fund, sum_im3, sum_pin_fund, sum_pin_im3;
    real fund_slope, im3_slope, iip3_read;
    sum_pin = 0.0;
    sum_pin2 = 0.0;
    sum_fund = 0.0;
    sum_im3 = 0.0;
    sum_pin_fund = 0.0;
    sum_pin_im3 = 0.0;
    for (int i = 0; i < LEVELS; i++) begin
      pin = iip3_dbm - 40.0 + 5.0 * i;
      two_tone(alt, pin, fund, im3);
      if (i == 0) begin
        lowest_pin = pin;
        lowest_fund = fund;
        lowest_im3 = im3;
      end
      sum_pin += pin;
      sum_pin2 += pin ** 2;
      sum_fund += fund;
      sum_im3 += im3;
      sum_pin_fund += pin * fund;
      sum_pin_im3 += pin * im3;
    end

    // Least-squares slopes against Pin
    fund_slope = (LEVELS * sum_pin_fund - sum_pin * sum_fund) / (LEVELS * sum_pin2 - sum_pin ** 2);
    im3_slope = (LEVELS * sum_pin_im3 - sum_pin * sum_im3) / (LEVELS * sum_pin2 - sum_pin ** 2);
    iip3_read = lowest_pin + (lowest_fund - lowest_im3) / 2.0;
    $display("  IIP3 %.4g dBm: fundamental slope %.4f, IM3 slope %.4f, IIP3 read back %.4f dBm",
             iip3_dbm, fund_slope, im3_slope, iip3_read);
    check_near("fundamental slope", fund_slope, 1.0, 0.05);
    check_near("IM3 slope", im3_slope, 3.0, 0.05);
    check_near("IIP3 read back, dBm", iip3_read, iip3_dbm, 0.1);
    close_test($sformatf("two-tone, IIP3 %.4g dBm", iip3_dbm));
  endtask

  // CUBIC AND CLIP
  task automatic test_cubic();
    apply(1'b0, F_REF_HZ, 0.05);
    check_near("out_v at 50 mV", out_v, 0.5508805, 1e-6);
    apply(1'b0, F_REF_HZ, 1.0);
    check_near("out_v at 1 V, clipped", out_v, 2.342235, 1e-6);
    apply(1'b0, F_REF_HZ, -1.0);
    check_near("out_v at -1 V, clipped", out_v, -2.342235, 1e-6);
    apply(1'b0, F_REF_HZ, 0.05);
    check_near("alternative out_v at 50 mV", alt_out_v, 0.2621455, 1e-6);
    apply(1'b0, F_REF_HZ, 1.0);
    check_near("alternative out_v at 1 V, clipped", alt_out_v, 0.5729721, 1e-6);
    close_test("cubic and clip");
  endtask

  // NOISE CASCADE
  task automatic test_noise();
    apply(1'b0, F_LOW_HZ, 0.0);
    check_near("nf_db at 2.400 GHz", nf_db, 4.11646, 1e-4);
    check_near("alternative nf_db at 2.400 GHz", alt_nf_db, 3.51261, 1e-4);
    apply(1'b0, F_HIGH_HZ, 0.0);
    check_near("nf_db at 2.4835 GHz", nf_db, 4.11646, 1e-4);
    check_near("alternative nf_db at 2.4835 GHz", alt_nf_db, 3.51261, 1e-4);
    close_test("noise cascade");
  endtask

  // POWER-DOWN
  task automatic test_power_down();
    apply(1'b1, F_REF_HZ, 0.05);
    check_exact("out_v in power-down", out_v, 0.0);
    check_exact("gain_vv in power-down", gain_vv, 0.0);
    check_exact("alternative out_v in power-down", alt_out_v, 0.0);
    check_exact("alternative gain_vv in power-down", alt_gain_vv, 0.0);
    apply(1'b0, F_REF_HZ, 0.05);
    check_near("out_v after power-down", out_v, 0.5508805, 1e-6);
    check_near("gain_vv after power-down", gain_vv, 11.110195, 1e-5);
    close_test("power-down mutes and releases");
  endtask

  // RUN
  // Band-edge gains in dB were computed apart from the model, from S(f) and each set's parameters.
  initial begin
    test_known_answer();
    test_band(1'b0, F_REF_HZ, 20.74683, 20.72340);
    test_band(1'b1, ALT_F_PEAK_HZ, 14.12793, 14.65861);
    test_two_tone(1'b0, 0.0);
    test_two_tone(1'b1, ALT_IIP3_DBM);
    test_cubic();
    test_noise();
    test_power_down();

    if (failed_tests != 0)
      $fatal(1, "tb_snapbalun: %0d of %0d tests failed", failed_tests, tests);
    $display("tb_snapbalun: all %0d tests passed", tests);
    $finish;
  end

endmodule
