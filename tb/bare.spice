snapbalun bare: NF of the hybrid and of the same circuit with the aux pair taken out, on the schematic
.include spice/snapbalun.spice
.include tb/mixer_load.spice

* SCHEMATIC HYBRID
* The row compares schematics, so this bench places the core's blocks itself with the
* wire loads estimated before the core was drawn, rather than the extracted core.
.subckt hybrid rfin outp outn iref pd vdd gnd
Xaux rfin s1 s2 vaux off vdd gnd auxpair
Xlna s1 s2 outp outn srcp srcn vlna vcas vdd gnd lna
Xbias iref pd vaux vaux vlna vcas off ilo isw vdd gnd bias
Xwire_vaux vaux gnd cparasitic c=15f
Xfront rfin s1 s2 outp outn srcp srcn vlna vcas off vdd gnd front
.ends hybrid

* BARE REFERENCE
* The same with M1, M2, their input capacitors, gate bias and switches taken out. The
* secondary has no DC path without the pair, so 1 Mohm returns hold it. The vaux line
* and its wire load serve only the pair and go with it.
.subckt bare rfin outp outn iref pd vdd gnd
Xlna s1 s2 outp outn srcp srcn vlna vcas vdd gnd lna
Xbias iref pd vaux vaux vlna vcas off ilo isw vdd gnd bias
Rreturn_p s1 gnd 1meg
Rreturn_n s2 gnd 1meg
Xfront rfin s1 s2 outp outn srcp srcn vlna vcas off vdd gnd front
.ends bare

* SHARED PARTS
* the top level's transformer, coils and feeds, and the core's wire-load estimates
.subckt front rfin s1 s2 outp outn srcp srcn vlna vcas off vdd gnd
Xpassives rfin s1 s2 outp outn srcp srcn vdd gnd passives
Xwire_vlna vlna gnd cparasitic c=25f
Xwire_vcas vcas gnd cparasitic c=25f
Xwire_off off gnd cparasitic c=10f
.ends front

Vdd vdd 0 {vdd}
Vpd pdrive 0 0
Rpd pdrive pd 100

Vemf emf 0 dc 0 ac 1
Rsource emf rfin 50 noisy=0
Xdut rfin outp outn iref pd vdd 0 hybrid
Xmixer outp outn vdd 0 mixer_load
Iref vdd iref 50u

Vemf_bare emf_bare 0 dc 0 ac 1
Rsource_bare emf_bare rfin_bare 50 noisy=0
Xdut_bare rfin_bare outp_bare outn_bare iref_bare pd vdd 0 bare
Xmixer_bare outp_bare outn_bare vdd 0 mixer_load
Iref_bare vdd iref_bare 50u

.control
noise v(outp, outn) Vemf lin 18 2.4g 2.4835g
setplot noise1
wrdata hybrid.dat inoise_spectrum
noise v(outp_bare, outn_bare) Vemf_bare lin 18 2.4g 2.4835g
setplot noise3
wrdata bare.dat inoise_spectrum
.endc
.end
