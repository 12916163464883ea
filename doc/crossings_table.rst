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
     - 18.49 missed
     - 20.07 met
     - 20.85 met
     - 17.48 missed
   * - lna
     - ``nf_max_db``
     - none
     - 3.545 no row
     - 2.006 no row
     - 2.221 no row
     - 3.967 no row
   * - ac
     - ``gain_min_db``
     - at least 11
     - 17.71 met
     - 20.73 met
     - 20.39 met
     - 15.91 met
   * - ac
     - ``imbalance_max_db``
     - at most 1
     - 0.08095 met
     - 0.06807 met
     - 0.04355 met
     - 0.1676 met
   * - ac
     - ``phase_err_max_deg``
     - at most 5
     - 5.535 missed, stretch
     - 5.319 missed, stretch
     - 5.458 missed, stretch
     - 5.511 missed, stretch
   * - noise
     - ``nf_max_db``
     - at most 5.5
     - 5.056 met
     - 2.734 met
     - 2.945 met
     - 5.833 missed
   * - sp
     - ``s11_max_db``
     - at most -7
     - -9.098 met
     - -7.369 met
     - -9.528 met
     - -9.633 met
   * - sp
     - ``k_min``
     - at least 1
     - 10.32 met
     - 9.658 met
     - 8.253 met
     - 13.26 met
   * - sp
     - ``delta_max``
     - at most 1
     - 0.7277 met
     - 0.7178 met
     - 0.7997 met
     - 0.7482 met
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
     - 0.9359 met
     - 1.2e-04 met
     - 4.7e-03 met
     - 0.04192 met
   * - bias
     - ``settle_ns``
     - at most 1000
     - 513.3 met
     - 446.2 met
     - 590.2 met
     - 530.8 met
