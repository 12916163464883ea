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

Figures from one run on 2026-12-24 of the design at the commit that carries this note, made with::

   make crossings

which calls crossings/run.sh. The script runs each bench at each corner in turn as::

   signoff sim crossings/crossings.toml BENCH --corner CORNER --out build/crossings/runs/CORNER/BENCH -j 1

and gathers what the runs print in build/crossings/figures.txt, from which the table was typed. The
ac, noise and sp benches place the extracted core with its fingers regrouped, as in CI. The block
benches (xfmr_ka, coil_ka, aux, headroom, lna, bias) run the schematic cells. Limits are those of the
rows in signoff/snapbalun.toml and signoff/snapbalun.limits.toml. Rows that the configuration holds at
tt only are printed with no verdict, for the effect of the metal spread.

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
     - 1.6e-04 met
     - 1.9e-04 met
     - 7.1e-05 met
     - 7.4e-05 met
   * - aux
     - ``boost_db``
     - at least 2.5
     - 0.78 missed
     - 0.73 missed
     - 0.79 missed
     - 0.84 missed
   * - aux
     - ``nf_hb_db``
     - at most 1.5
     - 2.07 missed
     - 1.05 met
     - 1.04 met
     - 2.38 missed
   * - aux
     - ``phi_max_deg``
     - at most 15
     - 58.5 missed
     - 72.5 missed
     - 72.4 missed
     - 50.2 missed
   * - headroom
     - ``m2_margin_v``
     - at least 0.05
     - 0.501 met
     - 0.364 met
     - 0.680 met
     - 0.411 met
   * - headroom
     - ``m1_margin_v``
     - at least 0.05
     - 0.227 met
     - 0.465 met
     - 0.375 met
     - 0.338 met
   * - lna
     - ``gain_min_db``
     - at least 19
     - 17.84 missed
     - 19.16 met
     - 19.96 met
     - 16.73 missed
   * - lna
     - ``nf_max_db``
     - none
     - 3.81 no row
     - 2.25 no row
     - 2.50 no row
     - 4.26 no row
   * - ac
     - ``gain_min_db``
     - at least 11
     - 17.66 met
     - 20.70 met
     - 20.43 met
     - 15.78 met
   * - ac
     - ``imbalance_max_db``
     - at most 1.0
     - 0.094 met
     - 0.082 met
     - 0.035 met
     - 0.181 met
   * - ac
     - ``phase_err_max_deg``
     - at most 5, stretch
     - 5.61 missed, stretch
     - 5.39 missed, stretch
     - 5.53 missed, stretch
     - 5.59 missed, stretch
   * - noise
     - ``nf_max_db``
     - at most 5.5
     - 5.08 met
     - 2.74 met
     - 2.94 met
     - 5.88 missed
   * - sp
     - ``s11_max_db``
     - at most -7
     - -9.13 met
     - -7.40 met
     - -9.48 met
     - -9.71 met
   * - sp
     - ``k_min``
     - above 1
     - 10.39 met
     - 9.71 met
     - 8.24 met
     - 13.44 met
   * - sp
     - ``delta_max``
     - below 1
     - 0.729 met
     - 0.719 met
     - 0.801 met
     - 0.749 met
   * - bias
     - ``i_aux_ma``
     - 0.291 to 0.309
     - 0.3011 met
     - 0.2949 met
     - 0.2997 met
     - 0.2938 met
   * - bias
     - ``i_lna_ma``
     - 2.6 to 2.95
     - 2.8702 met
     - 2.6757 met
     - 2.9515 missed
     - 2.5767 missed
   * - bias
     - ``i_pd_ua``
     - at most 1.0
     - 2.01 missed
     - 0.000142 met
     - 0.00707 met
     - 0.0835 met
   * - bias
     - ``settle_ns``
     - at most 1000
     - 504 met
     - 425 met
     - 584 met
     - 565 met

Whole circuit
-------------

Gain, imbalance, S11, K and delta hold at all four crossings. NF holds at three of them and is missed
at ss_hot_metal, 5.88 dB against 5.5 dB. There the windings and coils have Q 4.3 to 4.7 (30% more
sheet resistance and the tc1 rise at 105 C), against Q 8 in the specification. The design can't
recover 0.4 dB of noise within the power row, so the case is listed in signoff/pending with its figure.
S11 reads -7.40 dB at ss_cold_bcs, a margin of 0.4 dB. The phase error, a stretch row, reads 5.4 to
5.6 degrees against 5 and is missed at every crossing, as at the CI corners.

Missed block rows
-----------------

- aux_boost, aux_noise, aux_phase and lna_gain miss at the CI corners too and are listed in
  signoff/pending there. The crossings add aux_noise at ff_hot (2.07 dB) and lna_gain at ff_hot and
  ss_hot_metal (17.84 and 16.73 dB).
- bias_lna_current reads 2.95 mA at ff_cold_wcs (0.002 mA over) and 2.58 mA at ss_hot_metal (0.02 mA
  under) against 2.6 to 2.95 mA. The vlna replica does not track M3's drain voltage exactly at the
  supply ends. Listed in signoff/pending.
- powerdown_current reads 2.0 uA at ff_hot against 1.0 uA. Fast devices at 105 C leak the most, and the
  CI corners read at most 0.08 uA. Listed in signoff/pending.

The aux and lna benches keep their tt stand-ins (the LNA input of 26.5 - j43.5 ohm, and the
balun's output impedance of 51.2 + j39.7 ohm) at every corner, as they do in CI.
