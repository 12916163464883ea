// Real-number model of the snapbalun receive front end, source EMF to differential output.
`timescale 1ns / 1ps

module snapbalun #(
  parameter real F_PEAK_HZ = 2.44e9, // band-shape peak
  parameter real Q_BAND    = 6.0,    // band-shape loaded Q
  parameter real A_XF_VV   = 0.7,    // transformer path, EMF to s1-s2 at 2.44 GHz
  parameter real AUX_RATIO = 0.6,    // |aux path / transformer path|
  parameter real PHI_DEG   = 15.0,   // aux path phase against the transformer path
  parameter real G_LNA_DB  = 20.0,   // LNA voltage gain, s1-s2 to outp-outn
  parameter real G_HB_DB   = 0.0,    // balun available power gain
  parameter real NF_HB_DB  = 2.0,
  parameter real NF_LNA_DB = 3.0,    // from the balun's output impedance
  parameter real IIP3_DBM  = 0.0     // available power of the 50 ohm source
) (
  input  logic pd,
  input  real  freq_hz,
  input  real  emf_v,
  output real  out_v,
  output real  balun_vv,
  output real  gain_vv,
  output real  nf_db
);

  localparam real PI = 3.14159265358979323846;
  localparam real F_REF_HZ = 2.44e9;  // where the gain parameters hold
  localparam real R_SOURCE = 50.0;

  function automatic real band_shape(input real freq);
    real detune;
    detune = freq / F_PEAK_HZ - F_PEAK_HZ / freq;
    return 1.0 / $sqrt(1.0 + Q_BAND ** 2 * detune ** 2);
  endfunction

  // SMALL-SIGNAL GAIN
  localparam real PHI_RAD = PHI_DEG * PI / 180.0;
  localparam real BALUN_VV = A_XF_VV * $sqrt((AUX_RATIO * $sin(PHI_RAD)) ** 2
                                             + (1.0 + AUX_RATIO * $cos(PHI_RAD)) ** 2);
  localparam real G_LNA_VV = 10.0 ** (G_LNA_DB / 20.0);

  assign balun_vv = BALUN_VV;
  assign gain_vv = pd ? 0.0 : BALUN_VV * G_LNA_VV * band_shape(freq_hz) / band_shape(F_REF_HZ);

  // CUBIC FROM IIP3
  // The input is clipped where the cubic's slope reaches zero, so a large drive compresses the
  // output there instead of folding it back through zero.
  localparam real A_IIP3_V = $sqrt(8.0 * R_SOURCE * 10.0 ** ((IIP3_DBM - 30.0) / 10.0)); // EMF peak
  localparam real K3 = 4.0 / (3.0 * A_IIP3_V ** 2);
  localparam real X_SAT_V = 1.0 / $sqrt(3.0 * K3);

  function automatic real clip(input real value, input real limit);
    if (value > limit)
      return limit;
    if (value < -limit)
      return -limit;
    return value;
  endfunction

  real x_clipped;

  assign x_clipped = clip(emf_v, X_SAT_V);

  assign out_v = pd ? 0.0 : gain_vv * (x_clipped - K3 * x_clipped ** 3);

  // NOISE CASCADE
  // Both noise factors are taken at 2.44 GHz, so nf_db does not follow freq_hz.
  localparam real F_HB = 10.0 ** (NF_HB_DB / 10.0);
  localparam real F_LNA = 10.0 ** (NF_LNA_DB / 10.0);
  localparam real G_HB = 10.0 ** (G_HB_DB / 10.0);

  assign nf_db = 10.0 * $log10(F_HB + (F_LNA - 1.0) / G_HB);

endmodule
