lo_power, attempt 6: the adopted coupled-gate LO path
=====================================================

The adopted cell (lo_duty attempt 8) holds lo_divides at every corner and frequency and lo_overlap
in every sample, at 12.40 mW at tt (15.98 mW at ff_cold) (``signoff sim --schematic``, run build/dev/b/so/m4_tt). The
stages' PMOS currents at tt, measured on the cell one step before it (converter 2u/4u and 5u/10u
stages, 36u NAND PMOS, 11.97 mW; the ``lo`` bench deck run with ngspice, run build/dev/b/runs/curF,
average channel current of each stage's PMOS, which overstates the path's 10.6 mW on vdd by about
1.9 mW but gives the shares) are:

==============================================  =========  =======
block                                           current    share
==============================================  =========  =======
four phase buffers (7u/11u, 16u/26u)            4.13 mA    40%
four NAND2 (24u stack, 36u PMOS)                3.23 mA    31%
two converters (pairs, mirrors, restoring,      2.24 mA    21%
first inverters, 2u/4u and 5u/10u stages)
two latches and the input buffer                0.82 mA    8%
==============================================  =========  =======

The four line drivers take a further 1.34 mW from vdrv. The buffers and NANDs, which hold the
width over the corners, take 70% of the rest. The width falls by 2 to 4% of the period at the
ss corners when either is made smaller (attempt 5 and lo_duty attempt 7), and lo_overlap and
lo_duty never give way, so the row gives way here. Running the drivers from a lower regulated
vdrv would cut only the lines' 1.34 mW and would slow the edges that lo_duty already lacks.
