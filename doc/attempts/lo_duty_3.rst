lo_duty, attempt 3: buffered phases and 36 um drivers
=====================================================

The first cell's two-stage converters now drive only a two-inverter buffer a phase (2u/4u, then
8u/16u), and the buffers drive the pulse NANDs (20u stack, 36u end PMOS) and 36u/14u drivers. The
converter's output keepers (2.5u/5u) and its mirror ratio (1:2.4) set the pulse width at the ss
corners, which move about ten times as much as tt for the same change. The ``lo`` bench
(2026-12-24, the LO cell on the schematic, the 13 um mixer and the switch drive from their
extractions, 4.88 GHz) read:

=========  ======  ==================  ==========
corner     duty    width at threshold  lo_overlap
=========  ======  ==================  ==========
tt         0.211   23.5%               0
ss_hot     0.182   23.3 to 24.3%       0
ss_cold    0.152   20.4 to 20.8%       0
ff_cold    0.227   24.3%               0
=========  ======  ==================  ==========

The LO path drew 8.86 mW at tt. At ss_hot the width moved from 20.8% at 4.80 GHz to 27.8 to 29.7%
at 4.967 GHz, where the pulses overlapped. Over 20 mismatch samples at tt the duty fell to 0.173,
lo_quadrature ranged from 0.39 to 7.41 degrees and one sample overlapped. The cell was not adopted.
A variant with weaker keepers and a 1:2.1 mirror read 0.224, 0.194 and 0.177 at tt, ss_hot and
ss_cold, but overlapped at ff_cold.

Why the row is out of reach with this cell: the pulse is formed at rail level and passes a NAND
and a driver whose shrink depends on the threshold voltage against the edge slope, about 3 ps at
tt and 17 ps at ss_cold. ss_hot stays about 2% of the period wider than ss_cold in every sizing.
Holding no overlap at tt and ss_hot, with margin for mismatch, leaves ss_cold near 21% at
vcm + Vth, and a weighted duty of 0.20 there needs 24.5% with 30 ps edges.
