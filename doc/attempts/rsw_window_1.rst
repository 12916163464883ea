rsw_above and rsw_below, attempt 1: 13 um switch on a 0.4 um replica
======================================================================

The switch went from 20 um to 13 um (ng=4) and the replica from 0.9 um to 0.4 um, which raises
the replica's overdrive from about 0.30 V to 0.40 V, so that 50 mV at the switch's source moves a
smaller part of it. The ``swdrive`` bench on the schematics (``signoff sim --schematic``,
2026-12-24, run build/dev/lead/sw_13_0.4) read:

=========  ======  =========  ======  ==========  ==========
corner     vcm     vcm + Vth  rsw     rsw_above   rsw_below
=========  ======  =========  ======  ==========  ==========
tt         0.292   0.765      91.4    112.1       77.2
ss_hot     0.154   0.631      101.9   122.9       87.2
ss_cold    0.143   0.670      88.6    111.6       73.1
ff_cold    0.427   0.884      86.8    107.1       73.0
=========  ======  =========  ======  ==========  ==========

Both rows are met, but vcm falls to 0.14 V at ss_cold and 0.15 V at ss_hot, below the baseband
filter's input range of 0.25 to 0.56 V (row swdrive_vcm), and the LO path's pulses overlapped at
the lower threshold (lo_overlap 80 at tt, ss_hot and ff_cold, ``doc/failures.rst``, "LO pulses
overlap at the lower switch threshold"). The design was not adopted.
