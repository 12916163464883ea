lo_stopped, attempt 2: latches whose hold side wins at a balanced clock
=======================================================================

The divider of attempt 1 free-runs once both clock pairs settle at the same bias. We made the hold
side of both latches stronger than the track side, so that at a balanced clock each latch keeps its
state, in two sizes on a copy of the cells as they stood at 21:52 UTC (``lostop`` bench,
2026-12-24, schematic, runs build/dev/c/p_ls_<corner> and p2_ls_<corner>). Nothing else changed.

==========================================  =========  ==========  ======================================
hold tail and cross-coupled pair            corner     lo_stopped  lines
==========================================  =========  ==========  ======================================
4 um and 2 um (the cell as it stands)       ss_cold    0           free-running at 2.09 GHz
6 um and 2 um                               ss_cold    0           free-running at 1.47 GHz
6 um and 2 um                               ff_cold    0           free-running at 1.55 GHz
8 um and 4 um                               ff_cold    1           under the threshold 9.2 ns after the stop, margin 312 mV
8 um and 4 um                               ss_cold    0           4 pulses in the last 5 ns before the stop, free-running at 0.62 GHz after it
==========================================  =========  ==========  ======================================

Neither size was kept. The stronger hold side lowers the free-running frequency, and at 8 um and
4 um the divider stops at ff_cold, but at ss_cold it no longer follows the 4.88 GHz clock at all.
The same lever sets how fast the latches can follow the clock, and between these two sizes we
found none that stops at ff_cold and still divides at ss_cold. A detector that turns the drivers off when the clock is gone
would not trade against division.
