lo_quadrature_mismatch, attempt 4: the spread split by block
============================================================

Mismatch was switched on for one group of devices at a time (``mm_ok=0`` on every other device of
the kit, ``lo`` bench deck, tt, 2026-12-24, first LO cell, 8 samples a group):

===========================  =======================
mismatch on                  lo_quadrature, deg
===========================  =======================
converters                   1.48 to 6.72, rms 4.16
latches                      0.44 to 2.38, rms 1.43
pulse gates                  0.64 to 2.59, rms 1.70
buffer, bias, pd logic       0.02 to 0.38, rms 0.20
===========================  =======================

The converters of lo_divides attempt 4 cut the converters' share to rms 3.22 (6 samples), and the
product bench with 20 samples read 0.53 to 5.32 degrees (10 over 3) at 5.49 mW, with overlap in 5
samples. In those converters the 1 um second inverter carries most of the spread (rms 2.24 of
3.22), about five times what its Vth spread against its input edge predicts. Making it 2u/4u cut
the converters' spread by a third but moved the ss phases 4 to 6% off 50% at 5.5 GHz.

With the adopted buffered pulse former (two more inverters a phase) the product bench reads 0.19 to
8.51 degrees over 20 samples at tt (10 over 3; ``signoff sim``, 2026-12-24, run
build/dev/lead/lo_pe8_mm), against 7.04 with the first cell. Two resizings of that cell were
run over the same 20 samples (``signoff sim``, 2026-12-24): the phase buffers' first inverter at
4u/8u instead of 2u/4u read 1.45 to 6.97 degrees (11 over 3, run build/dev/lead/lo_bufbig_mm),
with lo_duty at tt down to 0.183, and converter pairs of 2 um instead of 1 um read 1.28 to 8.99
degrees (13 over 3, run build/dev/lead/lo_pair2_mm). The pulse gates alone use most of the
3 degree budget at 20 samples, so the row needs both the converters and the former resized for
their Vth spread, at a cost in power that the path already exceeds.
