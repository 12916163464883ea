lo_duty, attempt 5: pulse formers at the switch gate
====================================================

The converters and the divider were kept, and the pulse gate and driver were replaced by formers
that set each pulse's edges in the last stage or just before it. All runs are the ``lo`` bench deck
(2026-12-24, 2xLO 4.88 GHz unless stated, LO cell, mixer and switch drive on the schematic, 13 um
switch on a 0.4 um replica, vcm + Vth 0.4 V under vdd). Widths are taken at vcm + Vth.

- A NOR of two buffered phases at each gate (two series PMOS of 32 um, parallel NMOS). The slow
  corners ran 2.5 to 5% of the period wider than tt in every sizing of the end NMOS: 16 um gave
  0.159 at tt and 0.157 at ss_cold but 26.7 to 27.2% at ss_hot (lo_overlap 80), 10 um gave 0.187
  at tt and 28.6% at ss_cold (overlap). The path drew 6.5 to 8.1 mW at tt.
- A pass-gate AND: the line reached only 0.82 V at ss_cold (duty 0.035).
- A NAND, inverters and a driver: the 100 ps pulse was lost in the chain at ss_cold (lo_divides 0).
- Self-timed ends (an NMOS from the next line, or a ring of NANDs): overlap at tt and ss_cold, or a
  line short of the rail at ss_cold, or a ring that stuck.
- A NAND starting the pulse into a 20 to 24 um driver PMOS, with an inverter on the end phase
  driving a separate end NMOS, behind two-inverter phase buffers (2u/4u, 6u/12u). The end
  inverter's PMOS sets the width:

===============  ==========  ======  ===============  ==========  =======
end PMOS         corner      duty    width            lo_overlap  power
===============  ==========  ======  ===============  ==========  =======
6 um             tt          0.219   26.1%            80          6.76 mW
                 ss_cold     0.202   25.9 to 26.2%    80
8 um             tt          0.208   25.0 to 25.1%    8           6.86 mW
                 ss_cold     0.184   24.2 to 24.4%    0
                 ss_hot      0.191   26.0 to 26.2%    80
14 um            tt          0.196   23.8%            0           7.43 mW
                 ss_cold     0.164   22.1 to 22.3%    0
                 ss_hot      0.170   24.1 to 24.4%    0
===============  ==========  ======  ===============  ==========  =======

The 14 um cell in the product bench (``signoff sim --schematic``, 13 um switch) read 0.159 to 0.171
at ss_cold and 0.164 to 0.181 at ss_hot over 4.80 to 4.967 GHz, with lo_overlap 76 at ss_hot at
4.967 GHz, lo_divides 0 at 5.5 GHz at both ss corners, and over 20 samples at tt lo_duty 0.164 to
0.188, lo_quadrature up to 8.79 degrees and overlap in two samples.

On the drawn 20 um mixer and switch drive, whose threshold sits 0.3 V under vdd, the end PMOS was
swept (``signoff sim``, 2026-12-24, runs build/dev/lead/lo_pe8, lo_pe10, lo_pe12 and lo_gate20,
every corner at 4.80, 4.88, 4.967 and 5.5 GHz):

========  ======  ======  =======  =======  ==============  ========
end PMOS  tt      ss_hot  ss_cold  ff_cold  widest pulse    lo_power
========  ======  ======  =======  =======  ==============  ========
8 um      0.192   0.167   0.165    0.212    24.4% (ss_hot)  7.22 mW
10 um     0.185   0.154   0.153    0.207    23.4% (ff_cold) 7.34 mW
12 um     0.179   0.144   0.143    0.203    23.1% (ff_cold) 7.46 mW
14 um     0.174   0.135   0.135    0.201    22.9% (ff_cold) 7.57 mW
========  ======  ======  =======  =======  ==============  ========

None overlapped where the path divided (at 5.5 GHz at the ss corners every variant held the
gates high, as the first cell does), and the 8 um cell overlapped in none of 20 samples at tt (lo_duty
0.162 to 0.186, run build/dev/lead/lo_pe8_mm). The 8 um cell was adopted, because it brings the
ss corners from 0.070 and 0.017 to 0.167 and 0.165 and meets mixer_gain at every corner (mixer_zin
attempt 4), at 2.5 mW more than the first cell.

Why the row stays out of reach with the present converters: ss_hot runs 2.0 to 2.3% of the period
wider than ss_cold in every sizing, since the threshold sits at 0.58 of vdd there against 0.62 at
ss_cold and the edges are slow at both. Clearing overlap at ss_hot leaves ss_cold at 22%, where the
edges lose 24 ps of weighted duty against the 20 ps that 0.20 allows. The LO path without any former
draws 2.25 mW at tt, the four lines alone take about 1.1 mW, and every former tried put the path at
5.1 to 8.1 mW.
