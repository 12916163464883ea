lo_quadrature_mismatch, attempt 2: the landed LO cell
=====================================================

The landed cell adds weak cross-coupled keepers after each converter mirror, so the true and
complement phases switch together, and forms each pulse in the gate before its driver. Over 20
mismatch samples at tt the pulse centres stray by 1.30 to 7.04 degrees, worst in sample 5, and 7
samples exceed the 3 degree row (``lo`` bench, 2026-12-24, LO cell and mixer on the schematic).

The runs and their figures are in ``doc/failures.rst``, section "LO path at 5.5 GHz and under
mismatch". The 1 um converter pairs and 0.3 um keepers are the likely cause, since they time the
phases' edges from slow latch outputs.
