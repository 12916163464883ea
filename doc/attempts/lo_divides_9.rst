lo_divides, attempt 9: shorter phases at ss_cold
================================================

The cell of attempt 8 (v13) overlapped at ss_cold because its phases stayed high for more than
half the LO period. Two ways of shortening them were drawn, extracted and run on the ``lo``
bench at ss_cold and 4.88 GHz (``signoff sim`` with a copy of signoff/snapbalun.toml naming the
variant, 2026-12-24, runs build/dev/e/lo_v16_ss_cold and lo_v17_ss_cold):

=================================================  ======  ==========  =======  ===========
variant                                            duty    quadrature  overlap  widths
=================================================  ======  ==========  =======  ===========
v13                                                0.162   7.2 deg     40       22.2-29.2%
v16, first output stage NMOS 6 um (8 um)           0.115   7.9 deg     0        16.6-24.9%
v17, second output stage NMOS 18 um (12 um)        0.141   6.9 deg     18       19.8-27.0%
=================================================  ======  ==========  =======  ===========

v16 is the cell now in spice/lo.spice and build/lo.gds. ``signoff run signoff/lo.toml`` passes
(drc, lvs, and lo_block_division 2.0001, 2.0000, 2.00007 and 2.00004 at tt, ss_hot, ss_cold and
ff_cold, the cell drawing 14.5, 11.3, 11.7 and 17.2 mA). The full runs on the ``lo`` bench
(``signoff sim signoff/snapbalun.toml lo --samples 0``, extracted LO path, mixer and switch
drive, runs build/dev/e/lo_v16f_<corner>):

========  =====  ==========  ========  =======  ==========  ===========  ========
corner    flo2   lo_divides  lo_duty   overlap  quadrature  widths       lo_power
========  =====  ==========  ========  =======  ==========  ===========  ========
tt        4.88   1           0.131     0        4.0 deg     17.6-20.8%   17.43 mW
tt        4.80   1           0.133     0        4.1 deg     17.7-20.9%   17.22 mW
tt        4.967  1           0.129     0        4.0 deg     17.5-20.7%   17.66 mW
tt        5.5    1           0.118     0        3.7 deg     16.6-20.0%   19.05 mW
ss_hot    4.88   1           0.069     0        10.5 deg    10.4-20.0%   12.13 mW
ss_hot    4.80   1           0.078     0        9.5 deg     11.8-20.3%   12.13 mW
ss_hot    4.967  1           0.053     0        11.6 deg    8.0-19.7%    12.10 mW
ss_hot    5.5    0           0         \        \           \            10.85 mW
ss_cold   4.88   1           0.119     0        8.0 deg     17.6-25.1%   12.55 mW
ss_cold   4.80   1           0.126     0        7.3 deg     18.3-25.1%   12.50 mW
ss_cold   4.967  1           0.108     0        9.0 deg     16.1-24.9%   12.50 mW
ss_cold   5.5    0           0         \        \           \            6.94 mW
ff_cold   4.88   1           0.163     0        3.6 deg     19.8-22.6%   22.82 mW
ff_cold   4.80   1           0.164     0        3.5 deg     19.8-22.6%   22.53 mW
ff_cold   4.967  1           0.162     0        3.6 deg     19.7-22.5%   23.14 mW
ff_cold   5.5    1           0.156     0        3.6 deg     19.5-22.3%   25.07 mW
========  =====  ==========  ========  =======  ==========  ===========  ========

The lostop bench gives lo_stopped = 1 at every corner on the same extraction (runs
build/dev/e/lostop_v16_<corner>, margins 374 to 400 mV).

The drawn cell now divides in order with no overlap at every corner from 4.80 to 4.967 GHz, and
at 5.5 GHz at tt and ff_cold. It misses at 5.5 GHz at both slow corners, where the gates reach
only 0.47 V (ss_hot) and 0.41 V (ss_cold). v13 still pulsed at ss_hot at 5.5 GHz (duty 0.057),
so the weaker first output stage traded that frequency for the overlap at ss_cold. Both slow
corners want a converter chain with less delay over the drawn wiring than sizing alone has given
here. lo_duty fell with the shorter phases, to 0.05 to 0.16 against the row's 0.20, and lo_power
at tt is 17.4 mW against 12.4 mW on the schematic.

This sizing was not kept. It met lo_block_division at every corner, but on the lo bench it lost
lo_quadrature at tt (about 4 degrees against 2), division at 5.5 GHz at ss_hot and ss_cold, and
most of lo_duty, and the receiver's rows that the schematic meets would have failed on it. The
cell went back to the schematic's sizes, and the receiver's benches place the schematic.
