nf_vs_bare, attempt 2: primary fed straight, input network, pair and LNA resized
================================================================================

The primary's series capacitor came out, the aux gates took rfin through 7 pF and the secondary's
load was resized for the reflected conductance. About 400 points at tt, then a three-corner search
over Ls, Cex, Cc, the LNA's width and current, the pair's current and widths, the load coils and a
common-mode coil, gave 0.24 dB on the schematic at tt with S11 met.

The runs and their figures are in ``doc/failures.rst``, section "Attempt 2: primary fed straight,
input network resized".
