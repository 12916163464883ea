.. Written by python/snapbalun/datasheet.py from build/signoff/snapbalun/spec/model/CORNER/command.log; not edited by hand.

========================================== ======= ======= ======= =======
Figure                                     tt      ss_hot  ss_cold ff_cold
========================================== ======= ======= ======= =======
A_XF, transformer path (V/V)               0.6236  0.5587  0.6167  0.6948
a, aux over transformer path               0.1033  0.1022  0.1096  0.105
phi (deg)                                  64.54   57.22   71.08   71.67
G_HB, available (dB)                       -0.3554 -0.6746 0.0003  -0.0872
NF_HB (dB)                                 1.429   1.977   0.9782  1.022
G_LNA, s1 - s2 to output (dB)              23.28   22.07   24.66   23.57
NF_LNA (dB)                                2.865   3.95    2.256   2.03
IIP3 (dBm)                                 5.82    8.341   7.014   5.311
band-shape peak (GHz)                      2.387   2.308   2.313   2.491
band-shape Q                               3.177   3.395   4.002   2.813
balun output, real (ohm)                   52.27   56.14   54.15   48.48
balun output, imaginary (ohm)              31.41   28.99   29.43   33.34
common mode at s1, s2 over difference (dB) -32.65  -32.85  -32.62  -32.39
model gain at 2.44 GHz (dB)                19.59   17.51   20.8    20.73
whole circuit gain at 2.44 GHz (dB)        19.6    17.52   20.82   20.74
gain_error_db                              0.0156  0.0132  0.0124  0.0172
model NF at 2.44 GHz (dB)                  3.809   5.197   2.864   2.725
whole circuit NF at 2.44 GHz (dB)          3.813   5.202   2.869   2.729
========================================== ======= ======= ======= =======
