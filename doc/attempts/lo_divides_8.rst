lo_divides, attempt 8: stronger restoring and first output stages
=================================================================

At the slow corners the cell of attempt 7 (v10) divided but the phases left the converters out of
quadrature, and at 5.5 GHz no gate pulsed. The restoring inverters and the first output stages
drive 28 to 41 fF of drawn wiring (sp, sn, ap, an), so they were made stronger, which shortens
the converter chain and the share of its delay that differs between the two converters.

The variants were drawn, extracted and run on the ``lo`` bench at 4.88 GHz with a copy of
signoff/snapbalun.toml naming each variant's layout, extraction and schematic (``signoff sim ...
lo --samples 0 --at flo2=4.88e9``, 2026-12-24, runs build/dev/e/lo_<variant>_<corner>):

=======================================================  =======  ==========  =======  ======
variant                                                  corner   quadrature  overlap  width
=======================================================  =======  ==========  =======  ======
v10, restoring 6u/12u, 12.5 kohm, first stage 6u/10u     ss_cold  20.6 deg    40       \
v9, the same with a 20 kohm rhigh                        ss_cold  14.7 deg    40       21-34%
v13, v9 with restoring 8u/16u and first stage 8u/14u     ss_cold  7.2 deg     40       22-29%
v15, v13 with restoring 10u/20u, stages 12u/20u, 16u/32u ss_cold  7.6 deg     40       22-29%
v14, v10 with a 16u first-stage PMOS                     ss_cold  no pulse    \        \
=======================================================  =======  ==========  =======  ======

v15 gained nothing over v13, and v14 lost the pulses at ss_cold and ss_hot (gate tops 0.50 and
0.57 V). v13 was put in spice/lo.spice and signed off with signoff/lo.toml (drc, lvs, and
lo_block_division 2.00011, 1.99999, 2.00008 and 2.00004 at tt, ss_hot, ss_cold and ff_cold), and
lostop gave lo_stopped = 1 at every corner (runs build/dev/e/lostop_v13_<corner>). The full runs
on the ``lo`` bench (extracted LO path, mixer and switch drive, runs
build/dev/e/lo_v13f_<corner>):

========  =====  ==========  ========  =======  ==========  ===========  ========
corner    flo2   lo_divides  lo_duty   overlap  quadrature  widths       lo_power
========  =====  ==========  ========  =======  ==========  ===========  ========
tt        4.88   1           0.154     0        3.2 deg     20.0-23.2%   17.55 mW
tt        4.80   1           0.154     0        3.3 deg     20.0-23.2%   17.33 mW
tt        4.967  1           0.153     0        3.1 deg     19.9-23.1%   17.79 mW
tt        5.5    1           0.144     0        2.6 deg     19.4-22.7%   19.25 mW
ss_hot    4.88   1           0.133     0        5.2 deg     19.0-24.4%   12.77 mW
ss_hot    4.80   1           0.135     0        4.8 deg     19.3-24.4%   12.66 mW
ss_hot    4.967  1           0.130     0        5.7 deg     18.7-24.4%   12.88 mW
ss_hot    5.5    1           0.057     0        13.1 deg    7.4-22.8%    12.89 mW
ss_cold   4.88   1           0.162     40       7.2 deg     22.2-29.2%   12.85 mW
ss_cold   4.80   1           0.165     40       6.2 deg     22.4-28.8%   12.75 mW
ss_cold   4.967  1           0.158     40       8.3 deg     21.7-29.8%   12.96 mW
ss_cold   5.5    0           0.129     \        \           \            12.66 mW
ff_cold   4.88   1           0.177     0        3.2 deg     21.2-24.1%   22.91 mW
ff_cold   4.80   1           0.178     0        3.2 deg     21.3-24.1%   22.62 mW
ff_cold   4.967  1           0.176     0        3.2 deg     21.2-24.1%   23.23 mW
ff_cold   5.5    1           0.172     0        3.2 deg     21.1-24.0%   25.18 mW
========  =====  ==========  ========  =======  ==========  ===========  ========

The drawn cell now divides in order at tt, ss_hot and ff_cold at every frequency, with no overlap.
It misses at ss_cold:

- at 4.80 to 4.967 GHz the pulses divide but overlap in every period, one of them 29% wide. At
  4.88 GHz on lo_block with v10 (run build/dev/e/dbgq_v10_ss_cold), every phase was high for
  54 to 59% of the LO period against 51 to 52% at the latch outputs, because the converter chain
  takes about a whole LO period there and its rising edges come through faster than its falling
  ones;
- at 5.5 GHz the gates reach only 1.04 V and do not cross vcm + Vth once a period.

lo_duty stays at 0.13 to 0.18 against the row's 0.20, and lo_power at tt is 17.6 mW against
12.4 mW on the schematic. Attempt 9 shortens the phases at ss_cold.
