.subckt core rfin s1 s2 outp outn srcp srcn iref pd ilo isw vdd gnd
Xaux rfin s1 s2 vaux off vdd gnd auxpair
Xlna s1 s2 outp outn srcp srcn vlna vcas vdd gnd lna
Xbias iref pd vaux vaux vlna vcas off ilo isw vdd gnd bias

.ends core
