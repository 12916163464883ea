.. Written by python/snapbalun/datasheet.py from build/signoff/snapbalun/spec/model/CORNER/command.log; not edited by hand.

========================================== ======= ====== ======= =======
Figure                                     tt      ss_hot ss_cold ff_cold
========================================== ======= ====== ======= =======
A_XF, transformer path (V/V)               0.6085  0.5449 0.6029  0.6791
a, aux over transformer path               0.1034  0.1023 0.1097  0.1051
phi (deg)                                  64.47   57.15  71.02   71.61
G_HB, available (dB)                       -0.3547 -0.674 0.001   -0.0862
NF_HB (dB)                                 1.429   1.977  0.9782  1.022
G_LNA, s1 - s2 to output (dB)              23.5    22.28  24.86   23.79
NF_LNA (dB)                                2.865   3.955  2.261   2.022
IIP3 (dBm)                                 5.811   8.343  7.012   5.283
band-shape peak (GHz)                      2.385   2.308  2.313   2.489
band-shape Q                               3.183   3.417  4.024   2.798
balun output, real (ohm)                   52.24   56.11  54.12   48.45
balun output, imaginary (ohm)              31.45   29.03  29.47   33.38
common mode at s1, s2 over difference (dB) -32.8   -32.99 -32.73  -32.56
model gain at 2.44 GHz (dB)                19.6    17.51  20.81   20.75
whole circuit gain at 2.44 GHz (dB)        19.62   17.52  20.82   20.77
gain_error_db                              0.0154  0.0131 0.0124  0.0168
model NF at 2.44 GHz (dB)                  3.808   5.201  2.868   2.719
whole circuit NF at 2.44 GHz (dB)          3.812   5.207  2.873   2.722
========================================== ======= ====== ======= =======
