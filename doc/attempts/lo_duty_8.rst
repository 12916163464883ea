lo_duty, attempt 8: stronger phase buffers and a wide NAND PMOS
================================================================

The cell of attempt 7 was given a stronger phase buffer output (16u/26u from 12u/20u), which
moved ss_hot from 4% narrower than tt to 0.4% wider (26.7% at tt, 27.1% at ss_hot, run
build/dev/b/runs/vb), and the NAND's NMOS stack went to 24u. The NAND PMOS then set the width
at every corner together. Runs: the ``lo`` bench deck run with ngspice and each corner's models
(2026-12-24, mixer and switch drive on the schematic), build/dev/b/runs/vc2, ve, vf, vg and vh,
4.88 GHz unless stated.

==================================  ======  ======  =======  =======  =======================
NAND PMOS, other change             tt      ss_hot  ss_cold  ff_cold  note
==================================  ======  ======  =======  =======  =======================
32u                                 24.9%   24.0%   25.5%    24.7%    overlap 78 at ss_cold
36u                                 23.9%   22.1%   23.9%    24.1%    duty 0.158 to 0.200
40u                                 23.1%   20.4%   22.4%    23.3%    5.5 GHz ss_hot 6 to 8%
36u, converter output 5u/10u and    23.0%   21.4%   23.2%    23.3%    5.5 GHz ss_hot 19.3%
buffer input 7u/11u
40u, converter 3u/5u and 6u/12u     23.4%   23.2%   24.9%    23.6%    5.5 GHz ss_hot 22.6%
stages, buffer input 7u/11u
(adopted)
==================================  ======  ======  =======  =======  =======================

The 40u cell cleared overlap in all 20 samples at tt (``signoff sim --schematic``, run
build/dev/b/so/m2_tt), while the 32u/36u cells left too little margin for the spread of up to 3.8%
between the gates of one sample. At 5.5 GHz at ss_hot the 40u cell's pulses were only 6 to 8% wide
with the gates' top 0.92 V, 0.08 V over vcm + Vth (run build/dev/b/so/s2_ss_hot). A stronger
converter output and buffer input brought them to 19.3% and the top to 1.34 V, but with the
cell's estimated wire loads in place (1 to 3 fF a node, run build/dev/b/runs/vhw_ss_hot_55) they
fell back to 8.5 to 9.7% with the top at 0.97 V. Stronger converter stages (3u/5u and 6u/12u) held
18% with the wire loads (run vj_wires_ss_hot_5.5g) and 22.6% without them, and were adopted with
the 40u PMOS.

The adopted cell in the product bench (``signoff sim --schematic``, runs build/dev/b/so/s4_<corner>
and m4_tt, every corner at 4.80, 4.88, 4.967 and 5.5 GHz). The schematic no longer carries the
cell's estimated wire loads, which were taken out for the layout during these runs:

=========  ===========  =============  ==========  ========
corner     lo_duty      width          lo_overlap  lo_power
=========  ===========  =============  ==========  ========
tt         0.179-0.183  23.3 to 23.4%  0           12.40 mW
ss_hot     0.158-0.170  22.5 to 23.3%  0           9.25 mW
ss_cold    0.173-0.180  24.4 to 24.9%  0           9.45 mW
ff_cold    0.191-0.194  23.5 to 23.6%  0           15.98 mW
=========  ===========  =============  ==========  ========

lo_duty is the range over the four frequencies and lo_power the figure at 4.88 GHz. Over 20
samples at tt lo_duty read 0.164 to 0.181, no sample overlapped (widths 21.3 to 25.1%), and
lo_quadrature read 0.52 to 3.18 degrees.

Why the row stays out of reach with this former: with vcm + Vth at the crossing of adjacent
gates, a gate counts at most 0.25 less its mean full edge time over twice the period. The lines
rise in 20 ps and fall in 12 ps (20 to 80%) at tt, and rise in 28 ps and fall in 19 ps at ss_hot,
which allows at most 0.22 at tt and 0.20 at ss_hot with pulses exactly a quarter wide. The widths
differ by 1.9% of the period over the corners and by up to 3.8% between the gates of one sample,
so the nominal width at tt has to sit near 23% to hold lo_overlap in the samples, and each 1% under 25%
cost 0.008 (tt) to 0.013 (ss_hot). The gate's top also rises by about 80 mV during its own pulse,
where the neighbouring gates couple in through the switches, and the duty is referred to that
peak. Faster edges at ss would need a larger former again, and the path already draws three times
its power limit at tt.
