lo_power, attempt 4: the coupled-gate LO path without phase buffers
===================================================================

The second architecture's first cut (lo_duty attempt 6): the landed input buffer and latches,
restoring converters (1:2 mirrors, 50 fF into a self-biased 1.5u/3u inverter, 3u/6u and 4u/8u
stages, 12u/20u output) driving each NAND2 (14u NMOS stack, 14u PMOS) and its 24u/16u line
driver directly. Runs: the ``lo`` bench deck run with ngspice and each corner's models
(2026-12-24, mixer and switch drive on the schematic), build/dev/b/runs/t9, h9, c9, f9 and t11
at 4.88 GHz.

========  ========  ==========================================
corner    lo_power  note
========  ========  ==========================================
tt        8.16 mW   lo_overlap 80, pulses 27.9% wide
ss_hot    5.81 mW
ss_cold   5.76 mW   no pulse at 5.5 GHz (lo_divides 0)
ff_cold   10.62 mW
========  ========  ==========================================

Device currents at tt (run t11) put 1.6 mA in each converter's output stages (both halves), 0.34 mA
in its pairs, mirrors and restoring inverters, 0.41 mA in each NAND's end PMOS and 0.23 mA in
each latch. The lines themselves took 1.1 mW from the drivers' supply. The first cut missed the row
by 4.2 mW and could not divide at 5.5 GHz at ss_cold, which the buffers of attempt 5 fixed.
