lo_divides, attempt 6: buffer and latch currents for the drawn wiring
=====================================================================

The drawn cell of attempt 5 was resized for its own wiring. Every variant was drawn by
layout/lo.py from its own copy of spice/lo.spice, extracted by Magic and regrouped, and run on the
cell's own bench (lo_block, 4.88 GHz into 62 fF a line, 22 ns as it then stood) with a copy of
signoff/lo.toml pointing at that extraction (``signoff sim``, 2026-12-24, runs
build/dev/e/blk_<variant>_<corner> and build/dev/e/dbg_<variant>_<corner>, the latter with the
swings of the inner nets printed). Every variant had these changes in common:

- the coupling MIMs turned so that their bottom plates sit on lo2p, bufp and dp;
- the input buffer at twice the current (6 um pairs, 1.25 kohm loads);
- the converters' pairs at 2 um and their mirrors at 2 um to 4 um.

The latches ran at twice the current (v1: 2 kohm loads, 8 um clock pairs, 4 um data and latch
pairs) or three times (v2: 1.33 kohm, 12 um, 6 um).

=======  =======  ==========  =========  ============  ==========  ===========
variant  corner   division    latch out  mirror (mp)   first inv.  restoring
=======  =======  ==========  =========  ============  ==========  ===========
v1       tt       1.9999      \          \             \           \
v1       ff_cold  2.0000      \          \             \           \
v1       ss_hot   not read    \          \             \           \
v1       ss_cold  not read    0.50 V     0.83 V        0.48 V      0.17 V
v2       tt       2.0000      \          \             \           \
v2       ss_cold  not read    0.56 V     0.88 V        0.48 V      0.17 V
=======  =======  ==========  =========  ============  ==========  ===========

Swings are peak to peak from 15 to 22 ns. The cell drew 12.1 mA (v1) and 12.5 mA (v2) at tt.

Both variants divide at tt and at ff_cold, and at ss_cold the latches now divide (ia at 1.998
periods of the 2xLO) with the clock at 0.39 V and the latch outputs at 0.50 to 0.56 V. The
phases stop in the converters. The first inverter (1u/4u) drives about 18 fF of wiring on dp and
the 50 fF MIM into rp, so dp swings only 0.48 V, and the restoring inverter, biased at its
threshold near the devices' own threshold at ss_cold, gives 0.17 V on sp. The keepers then hold
ap and an, and no phase leaves the converter. The converter chain after the mirrors was too weak
for the drawn wiring, which is what attempt 7 addresses.
