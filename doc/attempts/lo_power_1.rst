lo_power, attempt 1: smaller gates in the first LO cell
=======================================================

The first LO cell (rail-level NAND and 8u/12u driver a phase) drew 4.74 mW at tt on the schematic
(``lo`` bench, 2026-12-24). Two smaller variants were run:

- a half-size CML-to-CMOS converter with a weaker NAND: 4.25 mW, and neither ss corner divided;
- a 6u/4u NAND with a 12u driver: 4.42 mW, and the ss_cold pulse peaked at 0.51 V, under the
  switches' threshold vcm + Vth of 0.78 V.

On the second variant at tt the converters drew 1.45 mA, the NANDs 0.56 mA, the drivers about
0.85 mA, the latches 0.44 mA and the input buffer 0.31 mA, and about 0.5 mA of the converters'
share is the pairs' static current. The first cell was kept at 4.74 mW (4.72 mW on the extracted
mixer in CI), with pulses that reached vcm + Vth for only 11 to 12% of the period at ss_cold. The runs
are in ``doc/failures.rst``, section "LO path power".
