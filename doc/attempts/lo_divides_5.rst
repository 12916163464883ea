lo_divides, attempt 5: the drawn LO cell
========================================

The LO path was drawn with the clock-loss detector (layout/lo.py, build/lo.gds, drc and lvs
clean) and the wire loads were taken out of spice/lo.spice, so the ``lo`` bench ran the cell's
own extraction
(build/extracted/lo_grouped.spice) with the mixer and the switch drive extracted as well
(``signoff sim signoff/snapbalun.toml lo -j 1 --samples 0``, 2026-12-24, runs
build/dev/d/lo_<corner>). The same runs with ``--schematic`` give the comparison.

==================  ==========  ============  ===============  ========
run                 lo_divides  lo_duty       lo_power         gate top
==================  ==========  ============  ===============  ========
ss_cold, schematic  1           0.179         9.47 mW          1.43 V
ss_cold, extracted  0           0             1.05 mW          0.50 V
ss_cold 5.5 GHz     0 (1)       0 (0.172)     1.07 (10.23) mW  0.49 V
ss_hot 5.5 GHz      0 (1)       0 (0.158)     1.25 (10.00) mW  0.49 V
==================  ==========  ============  ===============  ========

Figures in parentheses are the schematic's. On the extraction nothing past the divider switches
at the slow corners, at any of the three frequencies. The cell's own bench (lo_block, 4.88 GHz
into 62 fF a line) divides on the extraction at ff_cold only.

The extraction carries far more on the divider's nets than the estimates it replaced (5 fF on each
latch output, bufp and ckp, 1 fF on the converters' inner nets):

- latch outputs 14.0 to 18.1 fF of wiring, and the drains' junctions, which the schematic's
  instances leave out (no ad or as);
- bufp and bufn 10.8 and 14.6 fF, ckp and ckn 19.4 and 19.8 fF, so on lo_block at tt the clock
  at the latches swings 0.29 V against 0.62 V on the schematic, and the latch outputs 0.34 V
  against 0.81 V, and the converters give no phase;
- the converters' mirror outputs and coupled nodes 19.0 to 21.4 fF (xlevel0_mp, xlevel0_rp).

The lumped loads alone reproduce the failure. With 19 fF on each latch output, 12 fF on bufp
and 21 fF on ckp (an earlier draw's figures) the schematic fails on lo_block at tt in the same
way; with 10 fF on the latch outputs, or with the old 5 fF on the clock, it divides. Two trials
on a copy of the schematic and of the extraction before the detector, changed alike, show where
the margin lies at ss_cold (lo_block, 4.88 GHz). Twice the input buffer's current (Rbuf
1.25 kohm, Mbuf 6 um) brings the clock back to 0.57 V, but the latches still free-run. Twice the
latches' current as well (loads 2 um wide at 2 kohm, 8 um clock pairs) locks the divider at
2.44 GHz, but with 0.47 V at the latch outputs the converters' coupled nodes swing only 0.14 V,
and no phase leaves them.
