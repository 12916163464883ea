.. Written by python/snapbalun/crossings.py from build/crossings/figures.txt; not edited by hand.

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
     - 6.156 no row
     - 11.47 no row
     - 9.931 no row
     - 4.349 no row
   * - coil_ka
     - ``q``
     - 7.92 to 8.08, tt only
     - 6.165 no row
     - 10.85 no row
     - 10.63 no row
     - 4.686 no row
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
     - 0.7834 missed
     - 0.7313 missed
     - 0.7897 missed
     - 0.8397 missed
   * - aux
     - ``nf_hb_db``
     - at most 1.5
     - 2.068 missed
     - 1.052 met
     - 1.045 met
     - 2.378 missed
   * - aux
     - ``phi_max_deg``
     - at most 15
     - 58.53 missed
     - 72.53 missed
     - 72.37 missed
     - 50.15 missed
   * - headroom
     - ``m2_margin_v``
     - at least 0.05
     - 0.5008 met
     - 0.3638 met
     - 0.6801 met
     - 0.4111 met
   * - headroom
     - ``m1_margin_v``
     - at least 0.05
     - 0.2268 met
     - 0.4651 met
     - 0.3745 met
     - 0.3381 met
   * - lna
     - ``gain_min_db``
     - at least 19
     - 18.18 missed
     - 20 met
     - 20.38 met
     - 17.04 missed
   * - lna
     - ``nf_max_db``
     - none
     - 3.671 no row
     - 2.077 no row
     - 2.328 no row
     - 4.123 no row
   * - ac
     - ``gain_min_db``
     - at least 11
     - 16.89 met
     - 20.28 met
     - 19.19 met
     - 14.9 met
   * - ac
     - ``imbalance_max_db``
     - at most 1
     - 0.07708 met
     - 0.1166 met
     - 0.1723 met
     - 0.0549 met
   * - ac
     - ``phase_err_max_deg``
     - at most 5
     - 5.653 missed, stretch
     - 5.255 missed, stretch
     - 5.781 missed, stretch
     - 5.751 missed, stretch
   * - noise
     - ``nf_max_db``
     - at most 5.5
     - 5.168 met
     - 2.797 met
     - 3.036 met
     - 5.973 missed
   * - sp
     - ``s11_max_db``
     - at most -7
     - -9.25 met
     - -7.455 met
     - -9.786 met
     - -9.853 met
   * - sp
     - ``k_min``
     - at least 1
     - 3.334 met
     - 2.243 met
     - 2.224 met
     - 4.862 met
   * - sp
     - ``delta_max``
     - at most 1
     - 0.7413 met
     - 0.7902 met
     - 0.8177 met
     - 0.7576 met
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
     - 2.906 met
     - 2.698 met
     - 2.917 met
     - 2.655 met
   * - bias
     - ``i_pd_ua``
     - at most 1
     - 0.9438 met
     - 1.6e-04 met
     - 5.3e-03 met
     - 0.04217 met
   * - bias
     - ``settle_ns``
     - at most 1000
     - 418.1 met
     - 396 met
     - 480.9 met
     - 463.8 met
