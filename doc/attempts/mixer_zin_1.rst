mixer_zin, attempt 1: a narrower switch on a larger overdrive
=============================================================

The switch went from 20 um to 13 um (four fingers) and the replica in the switch drive from 0.9 um
to 0.4 um, so that the replica sets 0.40 to 0.45 V of overdrive with the gate at vdd instead of
0.30 V. The conduction threshold vcm + Vth drops to 0.765, 0.631, 0.670 and 0.884 V at tt, ss_hot,
ss_cold and ff_cold (0.90, 0.77 and 0.78 V before at tt, ss_hot and ss_cold), vcm reaches 0.14 V at
ss_cold, and the gate load falls from about 47 to 31 fF a phase. Rsw stays within 73 to 123 ohm with
the switch's terminals 50 mV either side of vcm (swdrive bench, 2026-12-24, all four corners).

With the LO path unchanged, the ``rx`` bench (2026-12-24, schematic mixer, switch drive and LO path,
extracted core) read mixer_zin 791 ohm at tt and 2545 ohm at ss_cold, against 1059 and 4292 ohm
before, and mixer_gain -1.02 dB at tt and -2.10 dB at ss_cold (-1.15 and -4.7 dB before). The row's
limit is 675 ohm.

The lower threshold was not kept. The LO path's pulses, which cleared each other at the old
threshold, are 26 to 27% of the period wide at the new one, and lo_overlap read 80 at tt, ss_hot and
ff_cold (``lo`` bench, 2026-12-24), where it had been 0 at every corner. The switch went back to
20 um and the replica to 0.9 um.
