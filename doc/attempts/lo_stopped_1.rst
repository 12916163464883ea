lo_stopped, attempt 1: AC-coupled switch gates behind a free-running divider
============================================================================

The mixer's gates were coupled to the LO lines through 0.42 pF MIM capacitors and returned to vb
through 13.5 kohm of rhigh, so that a line held at a DC level leaves its gate at vb, under vcm + Vth.
The ``lostop`` bench (2026-12-24, schematic of the bias cell, LO path, mixer and switch drive) runs
the 2xLO at 4.88 GHz for 20.13 ns and then freezes both sides of the source at their peaks.

The row missed at every corner, because the divider does not stop. Once the input buffer's and
clock pairs' coupling capacitors have discharged, both clock pairs sit at the same bias, both
latches are half transparent, and the two latches with their inversion form a ring oscillator. The
lines keep pulsing in order, so the coupling capacitors pass every pulse.

=========  ==========  ==========================  ===============================
corner     lo_stopped  margin at the record's end  lines after the stop
=========  ==========  ==========================  ===============================
tt         0           -505 mV                     free-running at 2.31 GHz
ss_hot     0           -57 mV                      free-running at 2.14 GHz
ss_cold    0           -425 mV                     free-running at 2.09 GHz
ff_cold    0           -621 mV                     free-running at 2.49 GHz
=========  ==========  ==========================  ===============================

Every gate keeps pulsing above its threshold to the record's end, 80 ns after the stop (runs
build/dev/c/s_ls_<corner>, with the cells as they stood at 21:52 UTC). Earlier versions of the LO cell the same day behaved alike, except one at ss_hot whose
gates fell under the threshold for good 76 ns after the stop.

The landed receiver (DC-coupled gates, the first buffered pulse former, run
build/dev/c/lostop_landed_ss_cold) fails the same way at ss_cold: lo0 stays at the rail for 2 ns after
the stop, and then the divider free-runs at 2.19 GHz to the record's end (margin -319 mV).

The coupling fixes the stalled level, not a divider that oscillates on its own. The LO path must hold
a static state when its clock is gone, for example latches whose hold pair wins at a balanced clock,
or a detector that turns the drivers off without a clock.
