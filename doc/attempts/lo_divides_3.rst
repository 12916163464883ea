lo_divides, attempt 3: latch current, mirror ratio and keeper strength
======================================================================

Three variants of the landed cell were run, each with the latches' clock devices at 6 um (4 um
landed) for 1.5 times the current and swing at the same loads and converter gates:

- latch current alone;
- with the converter mirrors at 1:1.6 (1:2 landed), to slow the mirror outputs' rise;
- with the converter keepers doubled (0.6u NMOS, 1.2u PMOS).

Runs: the ``lo`` bench deck (2026-12-24, LO cell, mixer and switch drive on the committed
schematics, ngspice in batch with the corner's model header and tb/lo.spice).

===============  =========  =====  =============  ===========================  ==========  ========
variant          corner     flo2   mirror output  phases                       lo_divides  lo_power
===============  =========  =====  =============  ===========================  ==========  ========
latch current    ss_hot     5.5    57.8% high     71%, gates stay high         0           2.02 mW
mirror 1:1.6     ss_hot     5.5    50.3% high     47.3%, in quadrature         0           2.04 mW
mirror 1:1.6     ss_cold    5.5    \              \                            0           1.67 mW
mirror 1:1.6     ss_cold    4.88   \              \                            0           2.11 mW
mirror 1:1.6     tt         4.88   \              \                            1           4.70 mW
keepers 2x       ss_hot     5.5    24% and 100%   stuck, c0 low and c90 high   0           1.03 mW
===============  =========  =====  =============  ===========================  ==========  ========

The latch current alone moved ss_hot from 76% to 71% (latch swing 0.48 to 0.92 V). The 1:1.6
mirror brought the ss_hot phases to 47.3%, in order and in quadrature, but then no switch gate
reached vcm + Vth at 5.5 GHz, and at 4.88 GHz the pulses also vanished at ss_cold, which breaks
lo_divides in the CI band. At tt the same cell read lo_duty 0.156 and pulses 21.4% wide. Doubled
keepers latched one converter for good, as 1 um keepers did in the first cell. None was adopted.

Why the row is out of reach with this cell: the phases' duty at the ss corners is set by how much
faster the converter mirror pulls its output up than the pair pulls it down, and the 25% pulse is
the overlap of two phases, shrunk by the NAND and the driver by the threshold against the edge
slope (about 17 ps at ss_cold). The pulses reach vcm + Vth at ss only while the phases are a few
per cent above 50%, and at 5.5 GHz the same asymmetry is a larger share of a 364 ps period, so the
phases run to 66 to 76% and overlap. Between 1:1.6 (no pulse at ss_cold even at 4.88 GHz) and 1:2
(phases past 60% at 5.5 GHz) no mirror ratio serves both frequencies at both ss corners. Raising
the latch swing needs lower latch output capacitance, not larger converter pairs. Reaching 5.5 GHz
at ss needs a pulse formed without the rail-level overlap, for example a divider with 25% outputs.
