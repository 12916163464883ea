lo_duty, attempt 1: larger pulse gates and drivers in the first LO cell
=======================================================================

The converters, the pulse NANDs and the drivers of the first LO cell were scaled up together:
converter output stage 4u/8u with keepers at half its size, first inverter 2u/4u, NAND stack
14u/14u with a 12u end PMOS, drivers 20u/10u. The ``lo`` bench (schematic, 2026-12-24, the 13 um
switch) read a weighted duty of 0.234 at tt, 0.298 at ss_hot, 0.263 at ss_cold and 0.247 at
ff_cold, but the pulses were 27.4% to 37.1% of the period wide at vcm + Vth and overlapped at every
corner (lo_overlap 80). The LO path drew 5.80 mW at tt.

Narrowing the same cell with stronger output keepers and a 16u end PMOS removed the overlap at tt
and ss_hot (duty 0.202 and 0.140), but the ss_cold pulse fell to a runt (0.023), and ff_cold still
overlapped (47 intervals).
