lo_power, attempt 2: where the power goes with pulses that hold at ss
=====================================================================

Runs of the ``lo`` bench deck (2026-12-24, schematic, 13 um switch, tt) split the path. With no
pulse former at all (converter outputs unloaded) it drew 2.25 mW. Each LO line (two switch gates,
its wire and the driver's drains) is about 80 fF, which costs about 1.1 mW for the four at
2.44 GHz and 1.2 V. A rise fast enough for lo_duty 0.20 at ss_cold needs a driver PMOS of about 20
um driven by a sharp edge: in a single-driver deck at ss_cold a 20 um PMOS driven by a 20 ps step
lost 11 ps of weighted duty and a 12 um one 20 ps.

Every former that held the pulses above vcm + Vth at the ss corners put the whole path at 5.1 to
8.1 mW (``doc/attempts/lo_duty_5.rst``), and the one adopted draws 7.22 mW at tt on the drawn 20 um
mixer (``signoff sim``, run build/dev/lead/lo_pe8). Formers in the CML domain drew 0.58 to 1.52 mA
in the AND gates and 1.08 to 1.55 mA in four converters with the lines idle, before any driver
(``doc/attempts/lo_duty_4.rst``).
