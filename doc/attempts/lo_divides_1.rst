lo_divides, attempt 1: the landed LO cell at 5.5 GHz
====================================================

The landed cell (CML divider, tailless converter pairs into 1:2 PMOS mirrors with weak keepers,
NAND pulse gates and 8u/12u drivers) divides at 5.5 GHz at ss_cold and ss_hot, with a latch period
of 364 ps at ss_cold, but the converters' phases stay high for too long and the four switch gates
sit at 0.86 to 1.12 V together, so ``lo_divides`` reads 0 at both ss corners. At 4.80 and 4.967 GHz
the row reads 1 at every corner, and at 5.5 GHz at tt and ff_cold.

The runs and their figures are in ``doc/failures.rst``, section "LO path at 5.5 GHz and under
mismatch".

A repeat of the ``lo`` bench deck at 5.5 GHz (2026-12-24, ss_cold and ss_hot, LO cell, mixer and
switch drive on the committed schematics, ngspice in batch with the corner's model header and
tb/lo.spice at flo2 = 5.5e9) read the internal nodes as well:

=========  =================  ===============  =========  ==========
corner     latch ia swing     mirror output    phases     lo_duty
=========  =================  ===============  =========  ==========
ss_cold    0.55 to 0.98 V     56.6% high       65 to 66%  0.95
ss_hot     0.57 to 0.94 V     59.6% high       76%        1.00
=========  =================  ===============  =========  ==========

The phase duty is taken at vdd/2 and the mirror output's at vdd/2 as well. The mirror output
already leaves 50% by 7 to 10%, and the two inverters behind it add as much again.
