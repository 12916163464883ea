mixer_zin, attempt 2: drawn mixer and larger baseband capacitors
================================================================

The mixer was drawn with the eight switches in one common-centroid row and the four LO lines
shielded under it, which cuts each LO line's load to 29 to 33 fF (gates and lines, extracted) from
about 41 fF with the schematic's wire estimate. The ``rx`` bench on that extraction (2026-12-24,
extracted core, mixer and switch drive, schematic LO path) read mixer_zin 733 ohm at tt and 2027 ohm
at ss_cold, with mixer_gain -1.00 and -1.57 dB.

Baseband capacitors of 3.0 pF instead of 1.5 pF a node, which hold each node's voltage closer to
constant through the LO period, were drawn and extracted too. The ``rx`` bench on that extraction
(2026-12-24) read 731 ohm at tt, 1181 at ss_hot, 2002 at ss_cold and 620 at ff_cold, with mixer_gain
-1.01, -1.31, -1.58 and -1.01 dB, within about 1% of the 1.5 pF figures, so the capacitors stay at
1.5 pF. A first run of the 3 pF schematic had read 1866 ohm at ss_cold, but that schematic lacked the
LO lines' wiring, and the lighter load on the drivers accounted for the difference.

The drawing was kept, with the switches back at 20 um (attempt 1). Its figures with 20 um switches
are in ``doc/failures.rst``, section "Switch threshold between the LO pulses and the rsw window".
