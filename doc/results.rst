.. Written by python/snapbalun/datasheet.py from build/signoff/snapbalun/spec/values.csv; not edited by hand.

=================== ================= ========== ============ ======= ====================================== ================
Row                 Limit             Worst      Where        Margin  Netlist                                Status
=================== ================= ========== ============ ======= ====================================== ================
nf                  at most 5.5 dB    5.269      ss_hot       0.231   extracted core                         met
gain                at least 11 dB    17.09      ss_hot       6.09    extracted core                         met
nf_vs_bare          at least 1 dB     0.1726     tt           -0.827  schematic                              not met
imbalance           at most 1 dB      0.1006     ss_hot       0.899   extracted core                         met
imbalance_mismatch  at most 1 dB      0.2109     tt sample 19 0.789   extracted core                         met
s11                 at most -7 dB     -7.607     ff_cold      0.607   extracted core                         met
rollett_k           at least 1        8.925      ff_cold      7.93    extracted core                         met
delta               at most 1         0.7959     ss_cold      0.204   extracted core                         met
power               at most 10 mW     7.64       tt           2.36    extracted core                         met
function_typical    at least 11 dB    19.45      tt           8.45    extracted core                         met
function            at least 11 dB    17.23      ss_hot       6.23    extracted core                         met
wakeup              at most 1000 ns   627.1      ss_cold      373     extracted core                         met
model_agreement     at most 0.5 dB    0.0168     ff_cold      0.483   model and blocks of the extracted core met
nf_typical          at most 4.5 dB    3.86       tt           0.64    extracted core                         stretch, met
phase_error         at most 5 deg     5.503      ff_cold      -0.503  extracted core                         stretch, not met
model_split         at most 0.05 dB   0          tt           0.05    model and blocks of the extracted core met
model_nf            at most 5.5 dB    5.201      ss_hot       0.299   model and blocks of the extracted core met
noise_known_answer  -0.02 to 0.02 dB  0          tt           0.02    schematic                              met
xfmr_inductance     3.45 to 3.55 nH   3.495      tt           0.0446  schematic                              met
xfmr_q              7.92 to 8.08      8          tt           0.08    schematic                              met
xfmr_coupling       0.82 to 0.84      0.8338     ss_hot       0.00621 schematic                              met
xfmr_resonance      4.4 to 4.6 GHz    4.495      tt           0.0946  schematic                              met
coil_q              7.92 to 8.08      8          tt           0.08    schematic                              met
coil_inductance     3.96 to 4.04 nH   3.996      tt           0.0359  schematic                              met
aux_split           at most 0.05 dB   0.0002181  ff_cold      0.0498  schematic                              met
aux_boost           at least 2.5 dB   0.6967     ss_cold      -1.8    schematic                              not met
aux_noise           at most 1.5 dB    2.03       ss_hot       -0.53   schematic                              not met
aux_phase           at most 15 deg    72.5       ss_cold      -57.5   schematic                              not met
aux_headroom        at least 0.05 V   0.3637     ss_cold      0.314   schematic                              met
follower_headroom   at least 0.05 V   0.3381     ss_hot       0.288   schematic                              met
lna_gain            at least 19 dB    18.31      ss_hot       -0.686  schematic                              not met
bias_aux_current    0.291 to 0.309 mA 0.2939     ss_hot       0.00291 schematic                              met
bias_lna_current    2.6 to 2.95 mA    2.881      ff_cold      0.0686  schematic                              met
powerdown_current   at most 1 uA      0.04192    ss_hot       0.958   schematic                              met
bias_settle         at most 1000 ns   618        ss_cold      382     schematic                              met
loop_phase_margin   at least 45 deg   90.51      ff_cold      45.5    schematic                              met
loop_crossings      1 to 1            1          tt           0       schematic                              met
loop_dc_gain        at least 30 dB    40.01      ff_cold      10      schematic                              met
startup_aux_current -2 to 2 %         -1.639e-07 ss_hot       2       extracted core                         met
startup_replica     -20 to 20 mV      4.897      ss_cold      15.1    extracted core                         met
=================== ================= ========== ============ ======= ====================================== ================
