.. Written by python/snapbalun/datasheet.py from /work/ci-clone/build/signoff/snapbalun/spec/model/CORNER/command.log; not edited by hand.

========================================== ======= ======= ======= =======
Figure                                     tt      ss_hot  ss_cold ff_cold
========================================== ======= ======= ======= =======
A_XF, transformer path (V/V)               0.6036  0.5409  0.5987  0.6726
a, aux over transformer path               0.1034  0.1023  0.1097  0.1051
phi (deg)                                  64.48   57.18   71.03   71.61
G_HB, available (dB)                       -0.3547 -0.6741 0.001   -0.0862
NF_HB (dB)                                 1.428   1.976   0.9777  1.021
G_LNA, s1 - s2 to output (dB)              22.83   21.34   23.77   23.56
NF_LNA (dB)                                2.972   4.104   2.361   2.093
IIP3 (dBm)                                 6.019   8.566   7.21    5.495
band-shape peak (GHz)                      2.329   2.261   2.268   2.416
band-shape Q                               3.275   3.412   4.047   2.953
balun output, real (ohm)                   52.27   56.14   54.15   48.49
balun output, imaginary (ohm)              31.39   28.96   29.4    33.32
common mode at s1, s2 over difference (dB) -32.74  -32.97  -32.56  -32.52
model gain at 2.44 GHz (dB)                18.86   16.5    19.67   20.44
whole circuit gain at 2.44 GHz (dB)        18.89   16.52   19.69   20.47
gain_error_db                              0.0296  0.022   0.0229  0.0379
model NF at 2.44 GHz (dB)                  3.901   5.331   2.955   2.78
whole circuit NF at 2.44 GHz (dB)          3.905   5.337   2.959   2.782
========================================== ======= ======= ======= =======
