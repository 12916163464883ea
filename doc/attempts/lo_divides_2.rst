lo_divides, attempt 2: more latch current and twice the converter pairs
=======================================================================

The latches' clock devices went from 4 to 6 um and their pairs from 2 to 3 um at the same 4 kohm
loads, for 1.5 times the current and swing into the converters. The converter pairs went from 1 to
2 um, the mirror diodes from 1 to 2 um and the mirror outputs from 2 to 4 um, so the converters'
edges should steepen with the larger input. Keepers, NANDs and drivers were left as landed.

Runs: the ``lo`` bench deck (2026-12-24, LO cell, mixer and switch drive on the committed
schematics, ngspice in batch with the corner's model header and tb/lo.spice, flo2 = 5.5e9 at the
ss corners and 4.88e9 at tt).

=========  =====  =================  =============  ==========  ===========  ========
corner     flo2   latch ia swing     mirror output  phases      lo_divides   lo_power
=========  =====  =================  =============  ==========  ===========  ========
ss_cold    5.5    0.53 to 0.89 V     57.1% high     67%         0            2.30 mW
ss_hot     5.5    0.55 to 0.83 V     62.3% high     stuck high  0            2.00 mW
tt         4.88   \                  \              \           1            5.06 mW
=========  =====  =================  =============  ==========  ===========  ========

At tt and 4.88 GHz the pulses were 24.0 to 24.1% wide at vcm + Vth, lo_overlap 0, lo_quadrature
0.06 degrees and lo_duty 0.184 (0.175 landed). The latch swing fell instead of rising, because the
larger converter gates and latch pairs slow the 4 kohm loads, whose outputs no longer reach vdd in
half a 5.5 GHz period. The phases moved further from 50%, and at ss_hot the converters stopped
switching. The cell was not adopted.
