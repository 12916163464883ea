.. Written by python/snapbalun/datasheet.py from build/signoff/snapbalun/spec/values.csv; not edited by hand.

====================== ================= ========== ======================== ========= ====================================== ================
Row                    Limit             Worst      Where                    Margin    Netlist                                Status
====================== ================= ========== ======================== ========= ====================================== ================
nf                     at most 5.5 dB    5.263      ss_hot                   0.237     extracted core                         met
gain                   at least 11 dB    17.09      ss_hot                   6.09      extracted core                         met
nf_vs_bare             at least 1 dB     0.1751     tt                       -0.825    schematic                              not met
imbalance              at most 1 dB      0.1074     ss_hot                   0.893     extracted core                         met
imbalance_mismatch     at most 1 dB      0.205      tt sample 19             0.795     extracted core                         met
s11                    at most -7 dB     -7.089     ff_cold                  0.089     extracted core                         met
rollett_k              at least 1        8.698      ff_cold                  7.7       extracted core                         met
delta                  at most 1         0.7905     ss_cold                  0.21      extracted core                         met
power                  at most 10 mW     7.64       tt                       2.36      extracted core                         met
function_typical       at least 11 dB    19.44      tt                       8.44      extracted core                         met
function               at least 11 dB    17.23      ss_hot                   6.23      extracted core                         met
wakeup                 at most 1000 ns   555.5      ss_cold                  445       extracted core                         met
model_agreement        at most 0.5 dB    0.0172     ff_cold                  0.483     model and blocks of the extracted core met
nf_typical             at most 4.5 dB    3.859      tt                       0.641     extracted core                         stretch, met
phase_error            at most 5 deg     5.575      ff_cold                  -0.575    extracted core                         stretch, not met
wakeup_peak            at most 1.5 x     1.382      ff_cold                  0.118     extracted core                         met
model_split            at most 0.05 dB   0          tt                       0.05      model and blocks of the extracted core met
model_nf               at most 5.5 dB    5.197      ss_hot                   0.303     model and blocks of the extracted core met
rx_gain                at least 14 dB    21.04      ff_cold                  7.04      schematic                              met
iq_gain                at most 0.2 dB    0.00648    ss_cold                  0.194     schematic                              met
iq_phase               at most 2 deg     0.008864   ss_cold                  1.99      schematic                              met
lo_leak                at most -70 dBm   -145.2     ss_cold                  75.2      schematic                              met
mixer_zin              363 to 675 ohm    4292       ss_cold                  -3.62e+03 schematic                              not met
rx_power               at most 12 mW     12.57      tt                       -0.569    schematic                              not met
rsw                    70 to 130 ohm     92.04      ff_cold                  22        schematic                              met
lo_quadrature          at most 2 deg     0.1174     ss_hot                   1.88      schematic                              met
lo_quadrature_mismatch at most 3 deg     7.037      tt sample 5              -4.04     schematic                              not met
lo_overlap             0 to 0            0          tt                       0         schematic                              met
lo_divides             1 to 1            0          ss_hot flo2=5500000000.0 -1        schematic                              not met
lo_power               at most 4 mW      4.74       tt                       -0.74     schematic                              not met
noise_known_answer     -0.02 to 0.02 dB  0          tt                       0.02      extracted core                         met
xfmr_inductance        3.45 to 3.55 nH   3.495      tt                       0.0446    extracted core                         met
xfmr_q                 7.92 to 8.08      8          tt                       0.08      extracted core                         met
xfmr_coupling          0.82 to 0.84      0.8338     ss_hot                   0.00621   extracted core                         met
xfmr_resonance         4.4 to 4.6 GHz    4.495      tt                       0.0946    extracted core                         met
coil_q                 7.92 to 8.08      8          tt                       0.08      extracted core                         met
coil_inductance        3.96 to 4.04 nH   3.996      tt                       0.0359    extracted core                         met
aux_split              at most 0.05 dB   0.0002181  ff_cold                  0.0498    schematic                              met
aux_boost              at least 2.5 dB   0.6967     ss_cold                  -1.8      schematic                              not met
aux_noise              at most 1.5 dB    2.03       ss_hot                   -0.53     schematic                              not met
aux_phase              at most 15 deg    72.5       ss_cold                  -57.5     schematic                              not met
aux_headroom           at least 0.05 V   0.3637     ss_cold                  0.314     schematic                              met
follower_headroom      at least 0.05 V   0.3381     ss_hot                   0.288     schematic                              met
lna_gain               at least 19 dB    18.32      ss_hot                   -0.681    schematic                              not met
bias_aux_current       0.291 to 0.309 mA 0.2939     ss_hot                   0.0029    schematic                              met
bias_lna_current       2.6 to 2.95 mA    2.881      ff_cold                  0.0686    schematic                              met
powerdown_current      at most 1 uA      0.04217    ss_hot                   0.958     schematic                              met
bias_settle            at most 1000 ns   539.5      ss_cold                  461       schematic                              met
loop_phase_margin      at least 45 deg   88.23      ff_cold                  43.2      schematic                              met
loop_crossings         1 to 1            1          tt                       0         schematic                              met
loop_dc_gain           at least 30 dB    40.01      ff_cold                  10        schematic                              met
startup_aux_current    -2 to 2 %         -2.517e-05 ss_cold                  2         extracted core                         met
startup_replica        -20 to 20 mV      4.897      ss_cold                  15.1      extracted core                         met
====================== ================= ========== ======================== ========= ====================================== ================
