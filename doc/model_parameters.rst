.. Written by python/snapbalun/datasheet.py from build/signoff/snapbalun/spec/model/CORNER/command.log; not edited by hand.

========================================== ======= ======= ======= =======
Figure                                     tt      ss_hot  ss_cold ff_cold
========================================== ======= ======= ======= =======
A_XF, transformer path (V/V)               0.6076  0.543   0.6024  0.6787
a, aux over transformer path               0.1034  0.1023  0.1097  0.1051
phi (deg)                                  64.46   57.15   71.01   71.6
G_HB, available (dB)                       -0.3549 -0.6742 0.0008  -0.0864
NF_HB (dB)                                 1.428   1.976   0.9781  1.021
G_LNA, s1 - s2 to output (dB)              23.46   22.18   24.84   23.78
NF_LNA (dB)                                2.885   4.011   2.269   2.029
IIP3 (dBm)                                 5.713   7.953   6.939   5.245
band-shape peak (GHz)                      2.385   2.308   2.313   2.489
band-shape Q                               3.182   3.406   4.024   2.796
balun output, real (ohm)                   52.26   56.13   54.15   48.47
balun output, imaginary (ohm)              31.41   28.99   29.43   33.35
common mode at s1, s2 over difference (dB) -32.68  -32.86  -32.61  -32.44
model gain at 2.44 GHz (dB)                19.55   17.38   20.79   20.74
whole circuit gain at 2.44 GHz (dB)        19.56   17.39   20.8    20.75
gain_error_db                              0.013   0.0109  0.0103  0.0144
model NF at 2.44 GHz (dB)                  3.825   5.25    2.875   2.724
whole circuit NF at 2.44 GHz (dB)          3.83    5.256   2.88    2.728
========================================== ======= ======= ======= =======
