lo_duty, attempt 2: a third inverter stage in the converters
============================================================

Each CML-to-CMOS converter got a third inverter stage (20u/7u) with keepers of 2u/4u, so that
its outputs drive the pulse NANDs (16u stack, 16u end PMOS) with fast edges, and the drivers were
28u/11.5u. The ``lo`` bench (schematic, 2026-12-24, the 13 um switch) read:

=========  ======  ==================  ==========
corner     duty    width at threshold  lo_overlap
=========  ======  ==================  ==========
tt         0.257   28.7%               80
ss_hot     0.182   24.3 to 24.9%       0
ss_cold    0.207   25.4%               77
=========  ======  ==================  ==========

The LO path drew 7.52 mW at tt. In every sizing of the converter's last stage, the end PMOS and
the driver tried with it, the tt pulses stayed about 3.5% of the period wider than those at
ss, so no sizing cleared the overlap at tt with the ss corners above 0.18.
