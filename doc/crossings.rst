Crossing corners
================

The four CI corners (tt, ss_hot, ss_cold, ff_cold) pair each process corner with one supply,
temperature and passive corner. The specification's ranges allow other pairings, and we ran the
shortest bench of each block and the whole circuit's ac, noise and sp benches once at four of them
before calling the corners closed. These runs stay outside CI.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 18 36

   * - Corner
     - Process
     - vdd (V)
     - Temp (C)
     - res, cap, hbt
     - Winding and coil resistance
   * - ff_hot
     - ff
     - 1.08
     - 105
     - typ
     - nominal
   * - ss_cold_bcs
     - ss
     - 1.08
     - -40
     - bcs
     - nominal
   * - ff_cold_wcs
     - ff
     - 1.32
     - -40
     - wcs
     - nominal
   * - ss_hot_metal
     - ss
     - 1.08
     - 105
     - wcs
     - 1.3 times, for TopMetal2 sheet resistance 30% high

The slow process with best-case passives may sit at either end of the temperature range. We took
-40 C for ss_cold_bcs, where the slow devices have the least headroom and the bcs passives the
lowest winding loss. The design uses no HBT, so the hbt corner only follows the passives as in the
CI corners.

Winding resistance
------------------

The transformer and the coil hold q = 8 as a .param inside their own subcircuits. ngspice keeps a
subcircuit's own .param over a global one of the same name, so a corner's params entry can't reach
it. A dev run with params = {q = 6.15} left the coil's Q at 8.

crossings/run.sh therefore writes copies of spice/xfmr.spice and spice/coil.spice into
build/crossings/cells/ in which the series resistors read {rs*metal_r}, and nothing else changes.
crossings/crossings.toml takes the two windings from these copies, and every corner sets metal_r,
1.0 at the first three and 1.3 at ss_hot_metal. The script stops when a cell's series resistors no
longer read {rs}, so a changed cell can't run unscaled. At tt and 27 C, dev runs of the known-answer
benches gave the coil Q 6.15 and the transformer Q 6.14 with metal_r = 1.3, against 8/1.3 = 6.15, and
the same figures as the committed cells to every printed digit with metal_r = 1.0. The ac and
noise benches at ff_hot also read the same with the copies as with the committed cells.

The resistors' tc1 of 3.8e-3/K acts on top of this. At 105 C the series resistance rises by another
30%, so ff_hot already reads Q 6.2 with nominal metal, and ss_hot_metal reads 4.7 for the coil
and 4.3 for the transformer.

Results
-------

Schematic figures from one run on 2026-12-24 of the design at commit ee82ebb, made with::

   make crossings

which calls crossings/run.sh. The script runs each bench at each corner in turn as::

   signoff sim crossings/crossings.toml BENCH --corner CORNER --out build/crossings/runs/CORNER/BENCH -j 1

and gathers what the runs print in build/crossings/figures.txt. The bias bench ran last, from
tb/bias.spice as it stood in the working tree, which was being rewritten at the time. Limits are
those of the rows in signoff/snapbalun.toml and signoff/snapbalun.limits.toml. Rows that the
configuration holds at tt only are printed with no verdict, for the effect of the metal spread.

.. list-table::
   :header-rows: 1
   :widths: 10 18 16 14 14 14 14

   * - Bench
     - Figure
     - Limit
     - ff_hot
     - ss_cold_bcs
     - ff_cold_wcs
     - ss_hot_metal
   * - xfmr_ka
     - ``coupling``
     - 0.82 to 0.84
     - 0.8334 met
     - 0.8311 met
     - 0.8313 met
     - 0.8363 met
   * - xfmr_ka
     - ``q_primary``
     - 7.92 to 8.08, tt only
     - 6.16 no row
     - 11.47 no row
     - 9.93 no row
     - 4.35 no row
   * - coil_ka
     - ``q``
     - 7.92 to 8.08, tt only
     - 6.17 no row
     - 10.85 no row
     - 10.63 no row
     - 4.69 no row
   * - aux
     - ``split_error_db``
     - at most 0.05
     - 1.7e-05 met
     - 2.2e-05 met
     - 6.8e-06 met
     - 7.3e-06 met
   * - aux
     - ``boost_db``
     - at least 2.5
     - 1.02 missed
     - 0.96 missed
     - 1.00 missed
     - 1.08 missed
   * - aux
     - ``nf_hb_db``
     - at most 1.5
     - 2.05 missed
     - 1.08 met
     - 1.08 met
     - 2.34 missed
   * - aux
     - ``phi_max_deg``
     - at most 15
     - 57.8 missed
     - 71.9 missed
     - 71.7 missed
     - 49.4 missed
   * - headroom
     - ``m2_margin_v``
     - at least 0.05
     - 0.476 met
     - 0.338 met
     - 0.655 met
     - 0.384 met
   * - headroom
     - ``m1_margin_v``
     - at least 0.05
     - 0.238 met
     - 0.473 met
     - 0.384 met
     - 0.350 met
   * - lna
     - ``gain_min_db``
     - at least 19
     - 18.38 missed
     - 19.77 met
     - 20.50 met
     - 17.30 missed
   * - lna
     - ``nf_max_db``
     - none
     - 3.69 no row
     - 2.18 no row
     - 2.42 no row
     - 4.09 no row
   * - ac
     - ``gain_min_db``
     - at least 11
     - 18.20 met
     - 21.45 met
     - 20.82 met
     - 16.40 met
   * - ac
     - ``imbalance_max_db``
     - at most 1.0
     - 0.077 met
     - 0.052 met
     - 0.082 met
     - 0.177 met
   * - ac
     - ``phase_err_max_deg``
     - at most 5, stretch
     - 5.17 missed, stretch
     - 5.01 missed, stretch
     - 5.32 missed, stretch
     - 5.15 missed, stretch
   * - noise
     - ``nf_max_db``
     - at most 5.5
     - 4.75 met
     - 2.58 met
     - 2.79 met
     - 5.47 met
   * - sp
     - ``s11_max_db``
     - at most -7
     - -9.06 met
     - -7.42 met
     - -10.14 met
     - -9.73 met
   * - sp
     - ``k_min``
     - above 1
     - 10.07 met
     - 6.67 met
     - 7.10 met
     - 13.19 met
   * - sp
     - ``delta_max``
     - below 1
     - 0.592 met
     - 0.700 met
     - 0.702 met
     - 0.629 met
   * - bias
     - ``i_aux_ma``
     - 0.7275 to 0.7725
     - 0.397 missed
     - 0.394 missed
     - 0.399 missed
     - 0.392 missed
   * - bias
     - ``i_lna_ma``
     - 2.28 to 2.52
     - 2.93 missed
     - 2.71 missed
     - 2.99 missed
     - 2.64 missed
   * - bias
     - ``i_pd_ua``
     - at most 1.0
     - 1.97 missed
     - 0.000142 met
     - 0.00704 met
     - 0.0811 met
   * - bias
     - ``settle_ns``
     - at most 1000
     - 830.0 met
     - 1192.9 missed
     - 999.7 met
     - 1434.9 missed

Whole circuit
-------------

Gain, imbalance, NF, S11, K and delta hold at all four crossings. Two margins are thin. NF reads
5.47 dB at ss_hot_metal against 5.5 dB, and S11 reads -7.42 dB at ss_cold_bcs against -7 dB. The
phase error, a stretch row, reads 5.0 to 5.3 degrees against 5 and is missed at every crossing.

Missed block rows
-----------------

None of these has been mended. Each stands as printed above. The figures quoted for the CI corners
come from ``signoff sim signoff/snapbalun.toml BENCH --corner tt,ss_hot`` on the same day (the bias
bench at tt only).

- aux_boost (1.0 dB against 2.5) and aux_phase (49 to 72 degrees against 15) are missed at every
  crossing. They miss at the CI corners as well, 1.01 dB and 64.8 degrees at tt and 0.94 dB and
  57.7 degrees at ss_hot, so the crossings do not cause them.
- aux_noise reads 2.05 dB at ff_hot and 2.34 dB at ss_hot_metal against 1.5 dB. It is met at the
  two cold crossings (1.08 dB). The same bench gave 1.51 dB at tt and 2.02 dB at ss_hot.
- lna_gain reads 18.38 dB at ff_hot and 17.30 dB at ss_hot_metal against 19 dB. The same bench gave
  18.11 dB at ss_hot.
- bias_aux_current reads 0.39 to 0.40 mA against 0.7275 to 0.7725 mA, and bias_lna_current 2.64 to
  2.99 mA against 2.28 to 2.52 mA, at every crossing. The same bench gave 0.396 mA and 2.82 mA at tt,
  and the headroom bench reads the same 0.39 to 0.40 mA in the pair. The rows' currents
  and the design's disagree at every corner, not at the crossings alone.
- powerdown_current reads 1.97 uA at ff_hot against 1.0 uA. Fast devices at 105 C leak the most.
- bias_settle reads 1193 ns at ss_cold_bcs and 1435 ns at ss_hot_metal against 1000 ns, and meets
  by 0.3 ns at ff_cold_wcs (999.7 ns). The same bench gave 932 ns at tt.

The aux and lna benches keep their tt stand-ins (the LNA input of 26.5 - j43.5 ohm, and the
balun's output impedance of 51.2 + j39.7 ohm) at every corner, as they do in CI.
