lo_quadrature_mismatch, attempt 1: an earlier LO cell
=====================================================

An earlier LO cell, before the landed one, reached 11.6 degrees of quadrature error under
mismatch at tt against the 3 degree row (``lo`` bench, 2026-12-24, schematic).

The runs and their figures are in ``doc/failures.rst``, section "LO path at 5.5 GHz and under
mismatch".
