.param l_degeneration=1.0n l_load=8.5n

.subckt snapbalun rfin outp outn iref pd ilo isw vdd gnd
Xcore rfin s1 s2 outp outn srcp srcn iref pd ilo isw vdd gnd core
Xpassives rfin s1 s2 outp outn srcp srcn vdd gnd passives
.ends snapbalun

* TRANSFORMER, COILS AND FEEDS
* Kept apart from the core so that the bare reference in tb/bare.spice places the same parts.
.subckt passives rfin s1 s2 outp outn srcp srcn vdd gnd
Xbalun rfin gnd s1 s2 xfmr
Xls_p srcp gnd gnd coil l={l_degeneration}
Xls_n srcn gnd gnd coil l={l_degeneration}
Xload_p outp vdd gnd coil l={l_load}
Xload_n outn vdd gnd coil l={l_load}

* ESTIMATED WIRE LOADS
* feeds from the core's edge to the transformer and coils, about 150 um each
Xwire_rfin rfin gnd cparasitic c=40f
Xwire_s1 s1 gnd cparasitic c=40f
Xwire_s2 s2 gnd cparasitic c=40f
Xwire_srcp srcp gnd cparasitic c=30f
Xwire_srcn srcn gnd cparasitic c=30f
Xwire_outp outp gnd cparasitic c=40f
Xwire_outn outn gnd cparasitic c=40f
.ends passives
