lo_duty, attempt 6: coupled gates, restoring converters into the pulse formers
===============================================================================

The second architecture was built on the landed divider: each LO line drives two switch gates
through the mixer's coupling capacitor, and the gates swing about vb, so vcm + Vth sits near the
crossing of adjacent gates. Each pulse is the AND of its own phase and the one before, one NAND2
and one inverter into the line, with no second device on the line. The converters keep the
landed tailless pairs and 1:2 mirrors, and each mirror output reaches a restoring inverter
through 50 fF, held at its own threshold by 20 to 40 kohm of rhigh, so that the phases cross at
their mean. In this attempt the converters' output stage drove the NAND inputs directly.

Runs: the ``lo`` bench deck run with ngspice and each corner's models (2026-12-24, LO cell, mixer
and switch drive on the schematic, 12 um switches, 20 ns to settle with the gates started near
their settled charge), build/dev/b/runs/t9, h9, c9, f9 at 4.88 GHz and c5d, c13, c16 at 5.5 GHz.
NAND 14u NMOS stack and 14u PMOS, driver 24u PMOS and 16u NMOS, phase stage 12u/20u. Widths are
taken where the gates cross vcm + Vth.

=========  ======  =======  ==========  ===============
corner     duty    width    lo_overlap  lo_power
=========  ======  =======  ==========  ===============
tt         0.221   27.9%    80          8.2 mW
ss_hot     0.198   27.7%    80          5.8 mW
ss_cold    0.172   24.7%    0           5.8 mW
ff_cold    0.231   27.7%    80          10.6 mW
=========  ======  =======  ==========  ===============

The restoring inverters held the phases at 48 to 51% at 4.88 GHz at every corner, against the
landed converters' spread. At 5.5 GHz at ss_cold the chain behind the restoring inverter, loaded
by 56 um of NAND inputs, stayed short of the rails (phases 29 to 44% at the rail midpoint) and no
gate reached vcm + Vth, so lo_divides read 0 there. A restoring inverter fed from the mirror
output itself (1u/2u to 4u/8u) swung only 0.27 to 0.85 V at 5.5 GHz at ss_cold, so a first
inverter was put ahead of the coupling capacitor, and phase buffers between the converters and
the NANDs (attempt 7).

Why it missed: the pulses ran 2.7 to 2.9% of the period wider than 25% at three corners, so
adjacent gates overlapped, and the fourth (ss_cold) lost duty on 30 ps edges.
