nf_vs_bare, attempt 1: the first circuit's input network
========================================================

A 54-point search over the primary's series capacitor, Ls, the pair's current and width, its input
capacitors, a damping resistor at s1, a shunt capacitor at the primary and Cex gave a drop of at best
0.30 dB against the bare transformer at tt, with S11 at -4.8 dB (ff_cold). At the full 1.5 mA the drop
was 0.44 dB and S11 -1.6 dB.

The runs and their figures are in ``doc/failures.rst``, section "Aux pair cancels the input
conductance".
