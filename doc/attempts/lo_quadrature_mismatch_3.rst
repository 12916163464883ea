lo_quadrature_mismatch, attempt 3: converter pairs, mirrors and keepers at four times the area
==============================================================================================

The devices that time each phase's edge were sized by their Vth spread against the latch edge
(about 4.6 mV/ps, with one degree at 1.1 ps). The converter pairs went from 1u/0.13u to 2u/0.26u,
the mirror diodes from 1u/0.13u to 2u/0.26u, the mirror outputs from 2u/0.13u to 4u/0.26u and the
keepers from 0.3u/0.13u (NMOS) and 0.6u/0.13u (PMOS) to 0.6u/0.26u and 1.2u/0.26u. Each device keeps
its W/L, so its strength, and has four times the area, which halves its Vth spread. The latches'
clock devices went from 4 to 6 um, their pairs from 2 to 3 um and their loads from 4 to 2.7 kohm,
for 1.5 times the current at the same swing and steeper edges into the larger gates.

Runs: the ``lo`` bench deck at 4.88 GHz (2026-12-24, tt, LO cell, mixer and switch drive on the
committed schematics, ngspice in batch with the tt mismatch model header and tb/lo.spice, seeds 1
to 20).

=====================  ===============  ===================
figure                 landed cell      this variant
=====================  ===============  ===================
lo_quadrature, tt      0.03 deg         0.06 deg
lo_quadrature, 20 mm   1.30 to 7.04     1.07 to 6.44 deg
samples over 3 deg     7                11
worst sample           5 (7.04)         9 (6.44), 5 at 5.61
lo_duty, 20 mm         0.144 to 0.173   0.081 to 0.130
pulse width, 20 mm     20.1 to 28.6%    14.1 to 24.0%
lo_overlap, 20 mm      0                0
lo_power, tt           4.74 mW          5.33 mW
=====================  ===============  ===================

The worst sample fell by 0.6 degrees only, and samples 9, 10 and 18 rose from about 2.2 to 2.6
degrees to 6.1 to 6.4. The longer devices carry the same current into four times the gate
capacitance, so the converter outputs slow down, and the Vth spread of the inverters, NANDs and
drivers behind them then moves the pulse centres as far as the converter pairs did before. The
pulses also narrowed to 19.3% at tt (lo_duty 0.134 against 0.175). The cell was not adopted.

Why the row is out of reach with this cell: each pulse is the overlap of two rail-level phases,
passed through a keeper, two inverters, a NAND and a driver, and every one of these stages turns
its Vth spread into a timing error against its own input slope. Enlarging one stage slows the
edge into the next, so the error moves rather than shrinks, while the power rises with the latch
current. Holding 3 degrees (3.3 ps) at 3 sigma needs every stage's spread over its slope below
about 0.5 ps, which with the present slopes of 4 to 10 mV/ps means 2 to 5 mV of spread a stage, far
more area and current than the 4 mW lo_power row leaves.
