lo_quadrature_mismatch, attempt 5: the coupled-gate LO path
===========================================================

The second architecture restores each converter's phases at their mean through a coupling
capacitor, buffers them, and forms each pulse in one NAND2 and one driver (lo_duty attempts 7 and
8). No device was sized for mismatch. Three cells were run over 20 samples at tt (``signoff sim
--schematic``, ``lo`` bench, 2026-12-24, mixer and switch drive on the schematic):

==========================================  =========================  ========================
cell                                        lo_quadrature, deg         run
==========================================  =========================  ========================
NAND 16u/20u, buffer output 12u/20u         0.35 to 3.54, 1 over 3     build/dev/b/so/m1_tt
NAND 24u/40u, buffer output 16u/26u         0.73 to 3.68, 3 over 3     build/dev/b/so/m2_tt
NAND 24u/36u, stronger converter output     0.53 to 3.33, 1 over 3     build/dev/b/so/m3_tt
and buffer input
NAND 24u/40u, converter stages 3u/5u and    0.52 to 3.18, 1 over 3     build/dev/b/so/m4_tt
6u/12u (adopted)
==========================================  =========================  ========================

The spread fell from the landed cell's 0.19 to 8.51 degrees (10 over 3) to at most 3.7, with one
to three samples over the limit, and the sigma of the adopted cell is 0.80 degrees. The split by
block was not run for this cell. Attempt 4 found the latches alone at 1.4 degrees rms, against
the 1.7 degrees rms that 3 degrees over 20 samples allows, so the row needs the latch and
converter current that the plan names, on a path that already draws 12.40 mW against 4.
