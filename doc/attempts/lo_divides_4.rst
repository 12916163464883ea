lo_divides, attempt 4: converters held near 50% duty
====================================================

The converters were rebuilt to hold the phases near 50% at 5.5 GHz at the slow corners: the
landed tailless pairs and 1:2 mirrors, their output coupled through 50 fF into an inverter held at
its own threshold by a 20 kohm rhigh, which crosses at the mirror output's mean, then 1u/2u,
2.5u/5u and 6u/12u inverters with 0.75u/1.5u keepers. With the first pulse gates the phases sat at
48.4% (ss_cold) and 49.9% (ss_hot) at 5.5 GHz against 65 to 76% before, in order, but those gates
formed no pulse above vcm + Vth from them there (``lo`` bench, ``signoff sim``, 2026-12-24, runs
build/dev/div/lo_<corner>, with 20 samples at every corner; overlap then
appeared in 5 samples at tt and lo_power rose to 5.49 mW).

The same converters ahead of the buffered pulse former (lo_duty attempt 5, 8 um end PMOS) met the
row at every corner and all three frequencies (run build/dev/lead/lo_combo, 2026-12-24, mixer and
switch drive extracted):

=========  ======  ======  ==================  ==========
corner     duty    width   5.5 GHz width       lo_power
=========  ======  ======  ==================  ==========
tt         0.198   23.7%   23.3%               7.92 mW
ss_hot     0.136   19.9%   12.9 to 14.7%       5.67 mW
ss_cold    0.133   18.6%   6.8 to 10.8%        5.59 mW
ff_cold    0.219   24.5%   24.4%               10.38 mW
=========  ======  ======  ==================  ==========

It was not adopted. The phases' duty now moves with the corner the other way (ff_cold 24.5% against
ss_cold 18.6%, where the first converters give 23.8% and 21.5%), so lo_duty at the ss corners fell
from 0.165 to 0.133, and the path drew 0.7 mW more. At 5.5 GHz at the ss corners the pulses divide in
order but are only 7 to 15% wide. Holding 50% phases and 25% pulses together needs the pulse former
to be centred for these converters, which widens ff_cold past overlap with the present edges.
