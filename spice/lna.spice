.subckt lna inp inn outp outn srcp srcn vlna vcas vdd gnd

* INPUT COUPLING
XCcp inp gp cap_cmim w=109.54u l=109.54u  ; 18 pF, 22 pF lifts the wake-up peak past 1.5 at ff_cold
XCcn inn gn cap_cmim w=109.54u l=109.54u  ; 18 pF

* GATE BIAS
* Each gate carries about 21 pF (Cc + Cex + Cgg). The supply current settles only once the
* gate is within a millivolt or so, so the time constant is kept near 35 ns. Cc also couples
* the slow rise of s1 and s2 after pd falls into the gates. At 25 pF that lifted the wake-up
* peak at ff_cold to 1.6 times the settled current.
XRbp vlna gp gnd rppd w=1u l=5.9u  ; 1.55 kohm
XRbn vlna gn gnd rppd w=1u l=5.9u  ; 1.55 kohm

* INPUT PAIR
* The RF model adds about 40 ohm of gate resistance per instance whatever its fingers,
* so each device is split into 15 cells of 40 um to bring it near 3 ohm.
XM3a dp gp srcp gnd sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1  ; 600 um in all, 2.8 mA at M3rep's density
XM3b dp gp srcp gnd sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1
XM3c dp gp srcp gnd sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1
XM3d dp gp srcp gnd sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1
XM3e dp gp srcp gnd sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1
XM3f dp gp srcp gnd sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1
XM3g dp gp srcp gnd sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1
XM3h dp gp srcp gnd sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1
XM3i dp gp srcp gnd sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1
XM3j dp gp srcp gnd sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1
XM3k dp gp srcp gnd sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1
XM3l dp gp srcp gnd sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1
XM3m dp gp srcp gnd sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1
XM3n dp gp srcp gnd sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1
XM3o dp gp srcp gnd sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1

XM4a dn gn srcn gnd sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1
XM4b dn gn srcn gnd sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1
XM4c dn gn srcn gnd sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1
XM4d dn gn srcn gnd sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1
XM4e dn gn srcn gnd sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1
XM4f dn gn srcn gnd sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1
XM4g dn gn srcn gnd sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1
XM4h dn gn srcn gnd sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1
XM4i dn gn srcn gnd sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1
XM4j dn gn srcn gnd sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1
XM4k dn gn srcn gnd sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1
XM4l dn gn srcn gnd sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1
XM4m dn gn srcn gnd sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1
XM4n dn gn srcn gnd sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1
XM4o dn gn srcn gnd sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1

XCexp gp srcp cap_cmim w=31.62u l=31.62u  ; 1.5 pF, sets the input's real part with Ls, S11 -7.7 dB at ff_cold
XCexn gn srcn cap_cmim w=31.62u l=31.62u  ; 1.5 pF

* CASCODES
XM5a outp vcas dp gnd sg13_lv_nmos w=60u l=0.13u ng=12 rfmode=1  ; 120 um, 2.8 mA
XM5b outp vcas dp gnd sg13_lv_nmos w=60u l=0.13u ng=12 rfmode=1
XM6a outn vcas dn gnd sg13_lv_nmos w=60u l=0.13u ng=12 rfmode=1
XM6b outn vcas dn gnd sg13_lv_nmos w=60u l=0.13u ng=12 rfmode=1

* OUTPUT DAMPING
* The drawn cascodes couple each drain to its source by about 13 fF, which with M5's gm and
* the capacitance at dp makes the output conductance negative from 5 to 10 GHz. A series RC
* to vdd loads the outputs there. The drawn dmp and dmn nets add about 8 fF each to the cap.
XRdp outp dmp gnd rppd w=1u l=3.7u  ; about 1 kohm
XCdp vdd dmp cap_cmim w=2.55u l=2.55u  ; 10 fF
XRdn outn dmn gnd rppd w=1u l=3.7u
XCdn vdd dmn cap_cmim w=2.55u l=2.55u
.ends lna
