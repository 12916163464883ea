nf_vs_bare, attempt 3: the pair's operating point
=================================================

With every other part of the design fixed, the pair's current was varied from 0.1 to 1.0 mA. The drop
read 0.02 to 0.36 dB at tt. Above 0.3 mA S11 fails at ff_cold on the extracted core, and at 0.8 mA
Rollett K is -0.66. With every row held the best drop is 0.17 dB (0.175 dB with Cc at 18 pF).

The pair's voltage at the secondary is its current times the secondary's Thevenin impedance, which
for windings of k 0.83 and Q 8 is mostly the leakage reactance, so the aux path leads the transformer
path by 56 to 72 degrees whatever the pair's size. An RC lag at the aux gates, a series capacitor in
the secondary loop and a capacitor at the primary's cold end each aligned the paths only by losing
more boost than they gained (aux bench at tt).

The runs and their figures are in ``doc/failures.rst``, section "Attempt 3: the pair's operating
point".
