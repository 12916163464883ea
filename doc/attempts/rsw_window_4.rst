rsw_above and rsw_below, attempt 4: AC-coupled gates at the settled top
========================================================================

The switch gates are now AC-coupled and swing from vb - Vs/4 to vb + 3Vs/4, with vcm fixed by a
resistor and vb taken from a replica of the switch less a share of vdd. The switch is 11.6 um (ng=4)
on about 0.5 V of overdrive at the gate's settled top. The ``swdrive`` bench now holds the two gates
under test at that top, vb plus three quarters of the coupling ratio (measured on a second mixer in
the same deck) times vdd. It ran on the schematics (``signoff sim --schematic``, 2026-12-24, runs
build/dev/a/sw_tt, sw_ss_hot, sw_ss_cold and sw_ff_cold) and read:

=========  ======  =====  =========  ========  ======  ==========  ==========
corner     vcm     vb     vcm + Vth  gate top  rsw     rsw_above   rsw_below
=========  ======  =====  =========  ========  ======  ==========  ==========
tt         0.324   0.465  0.803      1.305     87.2    100.6       77.2
ss_hot     0.330   0.515  0.826      1.277     116.5   136.6       101.8
ss_cold    0.303   0.570  0.847      1.330     82.7    97.4        71.8
ff_cold    0.317   0.406  0.765      1.319     72.5    82.3        65.0
=========  ======  =====  =========  ========  ======  ==========  ==========

rsw holds 70 to 130 ohm at every corner. The window misses at ss_hot (136.6 ohm 50 mV above vcm) and
at ff_cold (65.0 ohm 50 mV below). The spread over corners and offsets is 136.6 / 65.0 = 2.10 against
the 1.86 that the window allows.

Why the window stays out of reach
---------------------------------

The overdrive at the top is half the gate swing plus vb's error at the crossing, 0.45 V at ss_hot and
0.55 V at ff_cold. That ratio of 1.23 and the mobility between 105 C and -40 C together spread the
centre values by 116.5 / 72.5 = 1.61. A source 50 mV off vcm then moves Rsw by another 10 to 17%,
which takes the spread to 2.1. Holding the window needs a centre spread near 1.4, so the top
overdrive must stop following vdd and temperature, which only a regulated driver supply (a loop with
stability and start-up rows) gives. The rsw window is the last row that may give way, and it stays
pending with these figures.
