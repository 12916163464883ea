// Sweep driver that prints the snapbalun model's gain, band shape, noise figure and two-tone lines.
`timescale 1ns / 1ps

module model_sweep #(
  parameter real F_PEAK_HZ = 2.44e9,
  parameter real Q_BAND    = 6.0,
  parameter real A_XF_VV   = 0.7,
  parameter real AUX_RATIO = 0.6,
  parameter real PHI_DEG   = 15.0,
  parameter real G_LNA_DB  = 20.0,
  parameter real G_HB_DB   = 0.0,
  parameter real NF_HB_DB  = 2.0,
  parameter real NF_LNA_DB = 3.0,
  parameter real IIP3_DBM  = 0.0
);

  localparam real PI = 3.14159265358979323846;
  localparam real F_REF_HZ = 2.44e9;
  localparam real F_LOW_HZ = 2.4e9;
  localparam real F_HIGH_HZ = 2.4835e9;
  localparam int BAND_POINTS = 18;
  localparam int RECORD = 1024;  // two-tone record, samples
  localparam int BIN_LOW = 100;  // IM3 lands on bins 90 and 120
  localparam int BIN_HIGH = 110;
  localparam int LEVELS = 26;    // IIP3 - 40 to IIP3 + 10 dBm in 2 dB steps
  localparam logic [63:0] EXPONENT = 64'h7ff0_0000_0000_0000;

  logic pd;
  real freq_hz;
  real emf_v;
  real out_v, balun_vv, gain_vv, nf_db;

  snapbalun #(
    .F_PEAK_HZ(F_PEAK_HZ), .Q_BAND(Q_BAND), .A_XF_VV(A_XF_VV), .AUX_RATIO(AUX_RATIO),
    .PHI_DEG(PHI_DEG), .G_LNA_DB(G_LNA_DB), .G_HB_DB(G_HB_DB), .NF_HB_DB(NF_HB_DB),
    .NF_LNA_DB(NF_LNA_DB), .IIP3_DBM(IIP3_DBM)
  ) dut (
    .pd(pd), .freq_hz(freq_hz), .emf_v(emf_v),
    .out_v(out_v), .balun_vv(balun_vv), .gain_vv(gain_vv), .nf_db(nf_db)
  );

  // A printed nan or inf would pass a parser as a number, so the run stops instead.
  function automatic real finite(input real value);
    if (($realtobits(value) & EXPONENT) == EXPONENT)
      $fatal(1, "model_sweep: non-finite figure %g", value);
    return value;
  endfunction

  function automatic real db20(input real ratio);
    return finite(20.0 * $log10(ratio));
  endfunction

  function automatic real available_dbm(input real amplitude);
    return finite(10.0 * $log10(amplitude ** 2 / (8.0 * 50.0)) + 30.0);
  endfunction

  `include "tone.svh"

  real small_signal, freq, pin, amplitude;
  real phase_low, phase_high;

  initial begin
    // GAIN AND NOISE AT 2.44 GHZ
    pd = 1'b0;
    freq_hz = F_REF_HZ;
    emf_v = 0.0;
    #1;
    small_signal = gain_vv;
    $display("gain_db = %.6g", db20(gain_vv));
    $display("balun_db = %.6g", db20(balun_vv));
    $display("nf_db = %.6g", finite(nf_db));

    // BAND
    for (int i = 0; i < BAND_POINTS; i++) begin
      freq = F_LOW_HZ + i * (F_HIGH_HZ - F_LOW_HZ) / (BAND_POINTS - 1);
      freq_hz = freq;
      #1;
      $display("band %.10g %.6g", freq, db20(gain_vv));
    end

    // TWO-TONE
    // Both tones and the lower IM3 product sit on exact bins of the record, so one DFT term
    // each measures them without leakage. Output tones are divided by the small-signal gain.
    freq_hz = F_REF_HZ;
    for (int level = 0; level < LEVELS; level++) begin
      pin = IIP3_DBM - 40.0 + 2.0 * level;
      amplitude = $sqrt(8.0 * 50.0 * 10.0 ** ((pin - 30.0) / 10.0));
      for (int n = 0; n < RECORD; n++) begin
        phase_low = 2.0 * PI * BIN_LOW * n / RECORD;
        phase_high = 2.0 * PI * BIN_HIGH * n / RECORD;
        emf_v = amplitude * ($cos(phase_low) + $cos(phase_high));
        #1;
        tone_record[n] = out_v;
      end
      $display("twotone %.6g %.6g %.6g", pin,
               available_dbm(tone_amplitude(BIN_LOW) / small_signal),
               available_dbm(tone_amplitude(2 * BIN_LOW - BIN_HIGH) / small_signal));
    end
    $finish;
  end

endmodule
