rsw_above and rsw_below, attempt 2: 16 um switch on a 0.6 um replica
======================================================================

An overdrive between the first design and attempt 1, with the switch sized for about 90 ohm at
vcm. The ``swdrive`` bench on the schematics (``signoff sim --schematic``, 2026-12-24, run
build/dev/lead/sw_16_0.6) read:

=========  ======  =========  ======  ==========  ==========
corner     vcm     vcm + Vth  rsw     rsw_above   rsw_below
=========  ======  =========  ======  ==========  ==========
tt         0.357   0.833      91.5    117.2       74.7
ss_hot     0.224   0.702      101.4   127.9       83.9
ss_cold    0.202   0.731      89.4    117.9       71.3
ff_cold    0.488   0.946      85.5    109.9       69.7
=========  ======  =========  ======  ==========  ==========

rsw_below misses by 0.3 ohm at ff_cold. The spread over the corners, 127.9 / 69.7 = 1.83, fits the
window's 130 / 70 = 1.86, and a 15.8 um switch on the same replica (run build/dev/lead/sw_15.8_0.6)
read rsw_above 111.5 to 129.7 ohm and rsw_below 70.7 to 85.1 ohm, inside the window with 0.3 and
0.7 ohm to spare (ss_hot and ff_cold). vcm is still 0.20 V at ss_cold and 0.22 V at ss_hot, below
0.25 V, and the threshold is 0.06 to 0.07 V lower than the first design's. The ``lo`` bench with
the landed LO cell on that threshold (``signoff sim --schematic``, 2026-12-24, run
build/dev/lead/lo_15.8) read pulses 25.4% wide at tt and 25.6% at ff_cold, with lo_overlap 63 and
80 there, while ss_cold kept only 17.0% and a weighted duty of 0.052. Not adopted.
