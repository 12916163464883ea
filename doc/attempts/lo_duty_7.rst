lo_duty, attempt 7: phase buffers and the NAND and driver sizes
===============================================================

The cell of attempt 6 gained a first inverter ahead of each restoring capacitor, a lighter
converter output stage (4u/8u) and a two-inverter phase buffer (5u/8u, then 12u/20u) between
each converter output and its two NAND inputs. The NAND's NMOS stack, its PMOS and the line
driver were then swept. Runs: the ``lo`` bench deck run with ngspice and each corner's models
(2026-12-24, mixer and switch drive on the schematic), build/dev/b/runs/v17 to v23, vC, vD and
s16_28 to s20_32 at 4.88 GHz, all four corners.

The width at vcm + Vth is the phase interval plus the difference between the end path (the
falling phase through one NAND PMOS and the driver NMOS) and the start path (the rising phase
through the NMOS stack and the driver PMOS). Every knob acted on the slow corners 1.5 to 2.2
times as strongly as on tt, because it moves a delay that is longer there:

=================================  ======  ======  =======  =======
NAND and driver                    tt      ss_hot  ss_cold  ff_cold
=================================  ======  ======  =======  =======
N14, P14, driver 24/16             29.1%   28.9%   29.4%    27.9%
N10, P14, driver 24/16             26.0%   22.0%   22.9%    25.9%
N14, P20, driver 24/16             25.8%   23.5%   24.1%    25.8%
N16, P16, driver 32/28             26.5%   24.0%   26.0%    25.9%
N16, P20, driver 32/28             24.3%   20.3%   22.3%    24.5%
N16, P20, driver 32/32             23.8%   18.8%   21.0%    24.1%
=================================  ======  ======  =======  =======

The first three rows have a 1.5u/3u first inverter and the last three 1u/4u, which switches near
the middle of the mirror output's swing and brought the 5.5 GHz pulses at ss_hot from none to
18% with the N16, P16 former.

The cell with N16, P20 and a 32u/28u driver was run in the product bench (``signoff sim
--schematic``, runs build/dev/b/so/s1_<corner> and m1_tt, every corner at 4.80, 4.88, 4.967 and
5.5 GHz, 20 samples at tt). lo_divides, lo_overlap and lo_quadrature were met at every corner, and
lo_duty read 0.189 (tt), 0.136 (ss_hot), 0.152 (ss_cold) and 0.201 (ff_cold) at 9.93 mW at tt.
Over 20 samples lo_duty read 0.168 to 0.188, lo_quadrature 0.35 to 3.54 degrees, and 8 samples
overlapped (up to 25 intervals), since the gates of one sample differ by up to 3.8% in width.
At 5.5 GHz at ss_hot the pulses were only 7.9 to 9.0% wide with the gates' top 0.93 V, 0.10 V over
vcm + Vth.

Why it missed: ss_hot ran 4% narrower than tt, so holding tt clear of overlap left ss_hot at 20%,
where the gap at the crossing and edges of about 29 ps (20 to 80%) cost 0.06 of duty.
