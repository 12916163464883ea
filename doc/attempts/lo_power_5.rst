lo_power, attempt 5: smaller pulse formers behind the phase buffers
===================================================================

With phase buffers (5u/8u, then 12u/20u) between the converters and the NANDs, the NAND and
driver were sized down as far as lo_overlap allowed. Runs: the ``lo`` bench deck run with ngspice
and each corner's models (2026-12-24, mixer and switch drive on the schematic), build/dev/b/runs
v17, v19, v23 and s20_28 at 4.88 GHz, and ``signoff sim --schematic`` for the last one (runs
build/dev/b/so/s1_<corner>). Power is the LO path's whole supply, line drivers included, at tt.

=================================  ========  =========================================
NAND and driver                    lo_power  widths (tt to ss_hot)
=================================  ========  =========================================
N14, P14, driver 24/16             8.90 mW   29.1% and 28.9%, overlap at every corner
N14, P20, driver 24/16             9.21 mW   25.8% and 23.5%, overlap at tt and ff_cold
N16, P16, driver 32/24             9.57 mW   28.0% and 25.6%, overlap at every corner
N16, P20, driver 32/28             9.93 mW   24.3% and 20.2%, clear at every corner
=================================  ========  =========================================

The smallest former that cleared overlap at every corner drew 9.93 mW, and 8 of its 20 samples
at tt still overlapped (lo_duty attempt 7). The former is sized by its edge into the line and by
the width it must hold at every corner, so a smaller one does not meet lo_overlap, which never
gives way.
