.. Written by python/snapbalun/datasheet.py from /work/ci-clone/build/signoff/snapbalun/spec/model/CORNER/command.log; not edited by hand.

========================================== ======= ======= ======= =======
Figure                                     tt      ss_hot  ss_cold ff_cold
========================================== ======= ======= ======= =======
A_XF, transformer path (V/V)               0.6051  0.5394  0.5972  0.6777
a, aux over transformer path               0.1034  0.1023  0.1097  0.1051
phi (deg)                                  64.5    57.18   71.03   71.63
G_HB, available (dB)                       -0.3547 -0.6739 0.0011  -0.0864
NF_HB (dB)                                 1.428   1.976   0.9779  1.021
G_LNA, s1 - s2 to output (dB)              23.4    22.2    24.78   23.66
NF_LNA (dB)                                2.953   4.077   2.344   2.08
IIP3 (dBm)                                 6       8.553   7.206   5.46
band-shape peak (GHz)                      2.388   2.309   2.314   2.493
band-shape Q                               3.175   3.38    3.991   2.802
balun output, real (ohm)                   52.26   56.13   54.14   48.47
balun output, imaginary (ohm)              31.41   28.99   29.43   33.34
common mode at s1, s2 over difference (dB) -32.76  -32.97  -32.72  -32.49
model gain at 2.44 GHz (dB)                19.45   17.34   20.65   20.61
whole circuit gain at 2.44 GHz (dB)        19.46   17.35   20.66   20.63
gain_error_db                              0.0146  0.012   0.0115  0.0166
model NF at 2.44 GHz (dB)                  3.884   5.308   2.94    2.769
whole circuit NF at 2.44 GHz (dB)          3.889   5.314   2.945   2.772
========================================== ======= ======= ======= =======
