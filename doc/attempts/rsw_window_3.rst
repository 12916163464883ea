rsw_above and rsw_below, attempt 3: 18 um switch on a 0.7 um replica
======================================================================

The smallest step from the first design that keeps vcm near the filter's range. The ``swdrive``
bench on the schematics (``signoff sim --schematic``, 2026-12-24, run build/dev/lead/sw_18_0.7)
read:

=========  ======  =========  ======  ==========  ==========
corner     vcm     vcm + Vth  rsw     rsw_above   rsw_below
=========  ======  =========  ======  ==========  ==========
tt         0.381   0.857      88.3    115.2       71.1
ss_hot     0.250   0.728      98.1    126.0       80.1
ss_cold    0.224   0.752      86.5    116.2       68.0
ff_cold    0.510   0.968      82.1    107.3       66.0
=========  ======  =========  ======  ==========  ==========

The spread over the corners is 126.0 / 66.0 = 1.91, wider than the window's 1.86, so no switch width
holds both rows, and vcm is 0.22 V at ss_cold.

Why the rows are out of reach with a constant-overdrive replica
---------------------------------------------------------------

The first design (20 um, 0.9 um replica, same bench and date, run build/dev/lead/sw_20_0.9) reads a
spread of 137.4 / 67.0 = 2.05, with vcm at 0.26 V at ss_cold. The window's ratio of 1.86 needs about
0.35 V of overdrive, and vdd - vcm - Vth at ss_cold is then 1.08 V less 0.25 V less a Vth of about
0.52 V, which leaves 0.31 V. The rsw window and vcm's lower bound therefore meet only with a drive
that does not hold the overdrive constant, such as a loop that holds a replica's resistance to an
rppd, with the stability and start-up rows that it brings.
