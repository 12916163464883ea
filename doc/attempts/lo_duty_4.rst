lo_duty, attempt 4: pulses formed in the CML domain
===================================================

Both edges of every pulse were to be set in the CML domain, where the divider's edges are alike at
every corner, and only then taken to rail level. Fourteen cells were run on a scratch copy of the
``lo`` bench deck with internal probes (2026-12-24, 2xLO 4.88 GHz, tt and ss_cold, LO path, mixer
and switch drive on the schematic, 20 um switch), with the divider kept:

- current-sum AND gates of adjacent latch phases with an offset current, with and without a CML
  buffer a phase, at 50 to 250 uA a tail;
- one pulled node a phase compared against a reference from half-current replica pairs;
- a current comparator whose node swings to the rails, followed by inverters;
- a stacked start and end pair feeding a PMOS mirror, without a tail;
- the landed NAND with its start input taken straight from the latch.

No cell switched the LO lines at tt or ss_cold (lo_duty 0), except the last, whose start device is
never off at the latch's low level (0.42 V at tt), so its pulse followed the end phase alone (48.6%
wide, lo_overlap 81 at tt, lo_divides 0 at ss_cold). The tail-less latches swing 0.46 V at ss_cold
and lose swing with each device on their outputs, and a steered pair that forms a 100 ps pulse into
about 10 fF needs a wider swing than they keep. With the lines idle the AND gates drew 0.58 to 1.52
mA and four converters (one a phase, where the landed cell needs one for two phases) 1.08 to 1.55
mA at tt, against about 0.73 mA for the divider, input buffer and bias.

The same deck's probes on the landed cell split each edge's delay from its phase at vdd/2 to the
switch gate at vcm + Vth:

=========  ===========  =============  ===========  =============  ==========
corner     start, NAND  start, driver  end, NAND    end, driver    lost width
=========  ===========  =============  ===========  =============  ==========
tt         35.6 ps      52.0 ps        43.3 ps      30.1 ps        14.2 ps
ss_cold    59.1 ps      93.3 ps        60.1 ps      27.7 ps        64.6 ps
=========  ===========  =============  ===========  =============  ==========

The converters' phases c0 and c270 overlap for 110 ps at tt and 114 ps at ss_cold, so the 50%
phases hold the pulse's width. It is lost in the driver, whose rising edge must climb to 0.30 V
under vdd, and a pulse formed in the CML domain still has to cross that driver. A 24 um driver PMOS
in place of 12 um widened the tt pulse to 29.2% (lo_overlap 81) and lost the ss_cold pulse, since
the larger gate slowed the NAND before it.
