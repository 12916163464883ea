.subckt receiver rfin lo2p lo2n bbip bbin bbqp bbqn iref pd vdd gnd
Xfront rfin outp outn iref pd ilo isw vdd gnd snapbalun
Xlo lo2p lo2n lo0 lo90 lo180 lo270 ilo pd vdd vdd gnd lo  ; switch drivers on vdd, whose share swdrive takes off vb
Xmixer outp outn lo0 lo90 lo180 lo270 bbip bbin bbqp bbqn vcm vb gnd mixer
Xswdrive isw pd vcm vb vdd gnd swdrive

* ESTIMATED WIRE LOADS
* LO drivers to the switch gates, about 100 um each, and the bias lines between the blocks
Xwire_lo0 lo0 gnd cparasitic c=15f
Xwire_lo90 lo90 gnd cparasitic c=15f
Xwire_lo180 lo180 gnd cparasitic c=15f
Xwire_lo270 lo270 gnd cparasitic c=15f
Xwire_vcm vcm gnd cparasitic c=20f
Xwire_vb vb gnd cparasitic c=20f
Xwire_ilo ilo gnd cparasitic c=20f
Xwire_isw isw gnd cparasitic c=20f
.ends receiver
