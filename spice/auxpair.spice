* Compensating pair of the hybrid balun
.subckt auxpair rfin pri s1 s2 vaux off vdd gnd

* PRIMARY FEED
* The series capacitor cancels the transformer's leakage reactance so that the
* secondary is driven near 0 degrees, in phase with the aux currents.
Xcser rfin pri cap_cmim w=51.6u l=51.6u  ; 4 pF, leakage 1.09 nH at 2.44 GHz

* COMMON DRAIN
XM1 vdd g1 s1 gnd sg13_lv_nmos w=100u l=0.13u ng=20 rfmode=1  ; 1.5 mA at 15 uA/um
Xcin1 rfin g1 cap_cmim w=36.5u l=36.5u  ; 2 pF, 10x gate load
XRg g1 gt gnd rppd w=1u l=20u  ; 5 kohm
XMP gt off vdd vdd sg13_lv_pmos w=2u l=0.13u  ; cuts Rg when off
XMN g1 off gnd gnd sg13_lv_nmos w=1u l=0.13u  ; pulls M1 gate low when off

* COMMON SOURCE
XM2 s2 g2 gnd gnd sg13_lv_nmos w=100u l=0.13u ng=20 rfmode=1  ; 1.5 mA at 15 uA/um
Xcin2 rfin g2 cap_cmim w=36.5u l=36.5u  ; 2 pF, 10x gate load
XRb g2 vaux gnd rhigh w=1u l=8u  ; about 10 kohm
.ends auxpair
