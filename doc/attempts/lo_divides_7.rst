lo_divides, attempt 7: converter chain for the drawn wiring
===========================================================

On top of attempt 6, the converters' stages after the mirrors were made stronger, so that each
drives its 18 to 30 fF of wiring, and the cell was drawn, extracted and run as in attempt 6
(runs build/dev/e/dbg_<variant>_ss_cold, 4.88 GHz, inner swings peak to peak from 15 to 22 ns).

========  ===============================================  ======  ======  ======  ===========
variant   change                                           dp      rp      sp      phases
========  ===============================================  ======  ======  ======  ===========
v3        v1, every stage after the mirrors doubled        0.75 V  0.58 V  0.59 V  held
v4        v2, the same, pairs 3 um and mirrors 3u to 6u    0.85 V  0.66 V  0.71 V  held
v5        v4 with the keepers at their old sizes           0.85 V  0.66 V  0.70 V  switch
v7        v5, 150 fF coupling MIM, first inverter 3u/12u   0.92 V  0.80 V  0.92 V  switch
v9        v7, restoring inverter 6u/12u                    0.84 V  0.71 V  0.98 V  switch
========  ===============================================  ======  ======  ======  ===========

The doubled keepers held ap and an against the restoring inverters at ss_cold (v3, v4). With the
keepers at their old sizes the phases switch, and from v7 on lo0 reaches the rails. The lo_block
bench still read no value at ss_cold, because the cell took until 15.5 ns (v9) to start dividing
and the bench measured from the tenth to the thirtieth rising edge within 22 ns. A 12.5 kohm rhigh
at the restoring inverter (v10, 20 kohm before) brought the start to 12.6 ns. The lo bench
settles for 20 ns before it judges, so lo_block now measures twenty periods after the same 20 ns
(32 ns in all).

With v10 in spice/lo.spice, the full sign-off of signoff/lo.toml passed (drc, lvs and
lo_block_division at every corner, build/signoff/lo at the time):

========  ========  ==========
corner    division  supply
========  ========  ==========
tt        2.00001   14.42 mA
ss_hot    1.99996   11.67 mA
ss_cold   2.00003   11.74 mA
ff_cold   2.00000   17.04 mA
========  ========  ==========

On the ``lo`` bench (``signoff sim signoff/snapbalun.toml lo --samples 0``, extracted LO path,
mixer, switch drive and core, runs build/dev/e/lo_v10_<corner>):

========  =====  ==========  ========  ==========  ==========  ========
corner    flo2   lo_divides  lo_duty   overlap     quadrature  lo_power
========  =====  ==========  ========  ==========  ==========  ========
tt        4.88   1           0.157     0           4.2 deg     17.30 mW
tt        4.80   1           0.158     0           4.2 deg     17.09 mW
tt        4.967  1           0.156     0           4.3 deg     17.54 mW
tt        5.5    1           0.148     0           4.7 deg     18.98 mW
ss_hot    4.88   1           0.115     20          12.9 deg    12.53 mW
ss_hot    4.80   1           0.119     20          12.4 deg    12.44 mW
ss_hot    4.967  1           0.108     20          13.4 deg    12.62 mW
ss_hot    5.5    0           0         \           \           12.23 mW
ss_cold   4.88   1           0.146     40          20.6 deg    12.60 mW
ss_cold   4.80   1           0.146     40          18.7 deg    12.52 mW
ss_cold   4.967  1           0.144     40          22.7 deg    12.67 mW
ss_cold   5.5    0           0         \           \           7.64 mW
ff_cold   4.88   1           0.181     0           3.1 deg     22.59 mW
ff_cold   4.80   1           0.182     0           3.1 deg     22.31 mW
ff_cold   4.967  1           0.180     0           3.1 deg     22.91 mW
ff_cold   5.5    1           0.175     0           3.3 deg     24.81 mW
========  =====  ==========  ========  ==========  ==========  ========

The lostop bench gives lo_stopped = 1 at every corner on the same extraction (runs
build/dev/e/lostop_v10_<corner>, margins 374 to 392 mV).

At the slow corners the drawn cell divides at 4.80 to 4.967 GHz but misses in two ways:

- the pulses overlap, because the phases leave the converters out of quadrature. At ss_cold
  (lo_block, 4.88 GHz) the latch outputs sit 89.9 degrees apart, but the converter chain takes
  nearly a whole LO period (350 degrees for converter 0, 366 for converter 90), so a few percent
  of difference between the two drawn converters and their buffers spreads the phases to 93 to
  106 degrees apart and leaves 57 degrees between c270 and c0;
- at 5.5 GHz no switch gate reaches vcm + Vth (tops of 0.47 V at ss_hot and 0.34 V at ss_cold).

Both point at the converter chain's delay over the drawn wiring, which is still far longer than on
the schematic. lo_power at tt rose from 12.4 mW (schematic) to 17.3 mW (extraction). Attempt 8
strengthens the restoring and first output stages further.
