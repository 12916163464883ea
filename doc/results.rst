.. Written by python/snapbalun/datasheet.py from /work/ci-clone/build/signoff/snapbalun/spec/values.csv; not edited by hand.

====================== ================= ========= ======================== ======= ====================================== ================
Row                    Limit             Worst     Where                    Margin  Netlist                                Status
====================== ================= ========= ======================== ======= ====================================== ================
nf                     at most 5.5 dB    5.402     ss_hot                   0.0978  extracted core                         met
gain                   at least 11 dB    16.02     ss_hot                   5.02    extracted core                         met
nf_vs_bare             at least 1 dB     0.1726    tt                       -0.827  schematic                              not met
imbalance              at most 1 dB      0.1437    ss_cold                  0.856   extracted core                         met
imbalance_mismatch     at most 1 dB      0.1884    tt sample 3              0.812   extracted core                         met
s11                    at most -7 dB     -7.68     ff_cold                  0.68    extracted core                         met
rollett_k              at least 1        1.928     ff_cold                  0.928   extracted core                         met
delta                  at most 1         0.8119    ss_cold                  0.188   extracted core                         met
power                  at most 10 mW     7.64      tt                       2.36    extracted core                         met
function_typical       at least 11 dB    18.63     tt                       7.63    extracted core                         met
function               at least 11 dB    16.17     ss_hot                   5.17    extracted core                         met
wakeup                 at most 1000 ns   554.7     ss_cold                  445     extracted core                         met
model_agreement        at most 0.5 dB    0.0379    ff_cold                  0.462   model and blocks of the extracted core met
nf_typical             at most 4.5 dB    3.956     tt                       0.544   extracted core                         stretch, met
phase_error            at most 5 deg     5.654     ss_cold                  -0.654  extracted core                         stretch, not met
rollett_k_loaded       at least 1        10.87     ff_cold                  9.87    extracted core                         met
wakeup_peak            at most 1.5 x     1.376     ff_cold                  0.124   extracted core                         met
model_split            at most 0.05 dB   0         tt                       0.05    model and blocks of the extracted core met
model_nf               at most 5.5 dB    5.331     ss_hot                   0.169   model and blocks of the extracted core met
rx_gain                at least 14 dB    19.7      ss_hot                   5.7     schematic                              met
mixer_gain             at least -1.5 dB  -1.308    ss_hot                   0.192   schematic                              met
iq_gain                at most 0.2 dB    0.01155   ss_hot                   0.188   schematic                              met
iq_phase               at most 2 deg     0.09564   ss_cold                  1.9     schematic                              met
lo_leak                at most -70 dBm   -83.87    ss_hot                   13.9    schematic                              met
mixer_zin              363 to 675 ohm    1144      ss_hot                   -469    schematic                              not met
rx_power               at most 12 mW     20.53     tt                       -8.53   schematic                              not met
iq_rotation            1 to 1            1         tt                       0       schematic                              met
rx_band                at least 14 dB    17.83     ss_hot flo2=4967000000.0 3.83    schematic                              met
lo_stopped             1 to 1            1         tt                       0       schematic                              met
switch_vgs             at most 1.32 V    1.21      ff_cold                  0.11    schematic                              met
rsw                    70 to 130 ohm     125.5     ss_hot                   4.46    schematic                              met
rsw_above              70 to 130 ohm     149.2     ss_hot                   -19.2   schematic                              not met
rsw_below              70 to 130 ohm     69.11     ff_cold                  -0.889  schematic                              not met
lo_quadrature          at most 2 deg     0.1634    ss_hot                   1.84    schematic                              met
lo_quadrature_mismatch at most 3 deg     4.911     tt sample 2              -1.91   schematic                              not met
lo_overlap             0 to 0            0         tt                       0       schematic                              met
lo_overlap_mismatch    0 to 0            0         tt sample 1              0       schematic                              met
lo_duty                at least 0.2      0.1595    ss_hot                   -0.0405 schematic                              not met
lo_duty_mismatch       at least 0.2      0.1534    tt sample 8              -0.0466 schematic                              not met
lo_divides             1 to 1            1         tt flo2=4800000000.0     0       schematic                              met
lo_power               at most 4 mW      12.66     tt                       -8.66   schematic                              not met
noise_known_answer     -0.02 to 0.02 dB  0         tt                       0.02    extracted core                         met
xfmr_inductance        3.45 to 3.55 nH   3.495     tt                       0.0446  extracted core                         met
xfmr_q                 7.92 to 8.08      8         tt                       0.08    extracted core                         met
xfmr_coupling          0.82 to 0.84      0.8338    ss_hot                   0.00621 extracted core                         met
xfmr_resonance         4.4 to 4.6 GHz    4.495     tt                       0.0946  extracted core                         met
coil_q                 7.92 to 8.08      8         tt                       0.08    extracted core                         met
coil_inductance        3.96 to 4.04 nH   3.996     tt                       0.0359  extracted core                         met
aux_split              at most 0.05 dB   0.0002181 ff_cold                  0.0498  schematic                              met
aux_boost              at least 2.5 dB   0.6967    ss_cold                  -1.8    schematic                              not met
aux_noise              at most 1.5 dB    2.03      ss_hot                   -0.53   schematic                              not met
aux_phase              at most 15 deg    72.5      ss_cold                  -57.5   schematic                              not met
aux_headroom           at least 0.05 V   0.3637    ss_cold                  0.314   schematic                              met
follower_headroom      at least 0.05 V   0.3381    ss_hot                   0.288   schematic                              met
lna_gain               at least 19 dB    17.86     ss_hot                   -1.14   schematic                              not met
bias_aux_current       0.291 to 0.309 mA 0.2939    ss_hot                   0.0029  schematic                              met
bias_lna_current       2.6 to 2.95 mA    2.881     ff_cold                  0.0686  schematic                              met
powerdown_current      at most 1 uA      0.04217   ss_hot                   0.958   schematic                              met
bias_settle            at most 1000 ns   540.3     ss_cold                  460     schematic                              met
loop_phase_margin      at least 45 deg   88.23     ff_cold                  43.2    schematic                              met
loop_crossings         1 to 1            1         tt                       0       schematic                              met
loop_dc_gain           at least 30 dB    40.01     ff_cold                  10      schematic                              met
startup_aux_current    -2 to 2 %         -2.35e-05 ss_cold                  2       extracted core                         met
startup_replica        -20 to 20 mV      4.897     ss_cold                  15.1    extracted core                         met
====================== ================= ========= ======================== ======= ====================================== ================
