mixer_zin, attempt 4: the buffered pulse former
===============================================

The LO path's pulse gates were replaced by the buffered former of lo_duty attempt 5 (phase buffers,
a NAND that starts the pulse in a 24 um driver PMOS and an end inverter that drives a separate end
NMOS), with the end inverter's PMOS at 8 um for the 20 um switch's threshold. The ``rx`` bench
(``signoff sim``, 2026-12-24, extracted core, mixer and switch drive, LO path on the schematic, run
build/dev/lead/rx_pe8) read:

=========  =========  ==========  ========  ========
corner     mixer_zin  mixer_gain  rx_gain   rx_power
=========  =========  ==========  ========  ========
tt         898        -1.08       20.98     15.05
ss_hot     1184       -1.16       20.40     12.06
ss_cold    1189       -1.03       24.57     11.91
ff_cold    712        -1.07       20.81     18.28
=========  =========  ==========  ========  ========

Against the first LO cell (1012, 2308, 4228 and 746 ohm) the slow corners came down by a factor of
two to four, and mixer_gain is met at every corner. The cell was adopted. mixer_zin still misses at
every corner: the pulses stay above vcm + Vth for 21.5 to 23.9% of the period at 4.88 GHz (``lo``
bench, run build/dev/lead/lo_pe8), and no switch conducts near each crossing, where the RF side
sees the open switches. An earlier run of the same former with a 14 um end PMOS (pulses 18.9 to
21.5% wide) read 1062 and 1572 ohm at tt and ss_cold (run build/dev/lead/rx_gate20), and on the 13 um
switch's schematic 1137 ohm at ss_cold (run build/dev/lead/rx_gate13). Attempt 3 puts the
row's reach at nearly rectangular pulses with edges near 10 ps.
