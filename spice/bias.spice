* Bias generator for the aux pair and the LNA
.subckt bias iref pd vaux vlna vcas off vdd gnd

* POWER-DOWN LOGIC
XMinvn1 pdb pd gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
XMinvp1 pdb pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMinvn2 off pdb gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1    ; drives the aux cell too
XMinvp2 off pdb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

* REFERENCE
* A low-voltage cascode keeps Msink at the drain voltage of Mref, because pgate moves
* with vdd and CLM alone costs several percent of every mirrored current.
XRref iref bref gnd rppd w=1u l=17u                          ; 4.4 kohm, drops 0.22 V at 50 uA
XMrefc bref iref xref gnd sg13_lv_nmos w=10u l=0.5u ng=2
XMref xref bref gnd gnd sg13_lv_nmos w=10u l=1u ng=2         ; 25 uA a finger
XMsinkc pgate iref xsink gnd sg13_lv_nmos w=5u l=0.5u ng=1
XMsink xsink bref gnd gnd sg13_lv_nmos w=5u l=1u ng=1        ; 25 uA into the PMOS diode
XMsteer iref off gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1      ; takes the bench current while off

* PMOS MIRROR, 12.5 uA A FINGER
XMpdiode pgate pgate vdd vdd sg13_lv_pmos w=10u l=1u ng=2
XMpoff pgate pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; mirror off while powered down
XMpaux drep pgate vdd vdd sg13_lv_pmos w=30u l=1u ng=6    ; 75 uA, one M2 finger
XMplna vlna pgate vdd vdd sg13_lv_pmos w=40u l=1u ng=8    ; 100 uA, one M3 finger
XMpcas vcas pgate vdd vdd sg13_lv_pmos w=10u l=1u ng=2    ; 25 uA
XMptail tail pgate vdd vdd sg13_lv_pmos w=10u l=1u ng=2   ; 25 uA

* AUX REPLICA, ONE FINGER OF M1 AND M2
XM1rep vdd pdb srep gnd sg13_lv_nmos w=5u l=0.13u ng=1      ; gate at vdd while on
XM2stack srep vaux gnd gnd sg13_lv_nmos w=5u l=0.13u ng=1
XM2rep drep vaux gnd gnd sg13_lv_nmos w=5u l=0.13u ng=1     ; held at the s2 level by the loop

* LOOP AMPLIFIER
* The loop drives drep to srep, so M2rep carries its 75 uA at the drain voltage that M2 sees.
XMina ma drep tail vdd sg13_lv_pmos w=20u l=0.5u ng=2
XMinb vaux srep tail vdd sg13_lv_pmos w=20u l=0.5u ng=2
XMla ma ma gnd gnd sg13_lv_nmos w=2u l=1u ng=1
XMlb vaux ma gnd gnd sg13_lv_nmos w=2u l=1u ng=1
XCaux vaux zaux cap_cmim w=60u l=60u                        ; 5.4 pF, dominant pole
XRaux zaux gnd gnd rppd w=2u l=3.85u                        ; 500 ohm, zero for phase margin

* START-UP
* Both amplifier inputs sit near vdd when the mirror comes up with vaux low, so the pair is off.
* This follower lifts vaux until M2rep pulls drep down, and is off in normal operation.
XMstart vdd drep vaux gnd sg13_lv_nmos w=0.5u l=2u ng=1

* LNA REPLICA, ONE FINGER OF M5 OVER ONE OF M3
XM5rep vlna vcas mrep gnd sg13_lv_nmos w=10u l=0.13u ng=2
XM3rep mrep vlna gnd gnd sg13_lv_nmos w=5u l=0.13u ng=1
XClna vlna gnd cap_cmim w=30u l=30u

* CASCODE BIAS
XM5cas vcas vcas xcas gnd sg13_lv_nmos w=5u l=0.13u ng=1
XRcas xcas gnd gnd rppd w=1u l=80u                          ; sets M3 drain about 0.33 V
XCcas vcas gnd cap_cmim w=30u l=30u

* CLAMPS WHILE POWERED DOWN
XMoffaux vaux off gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
XMofflna vlna off gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
XMoffcas vcas off gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
XMoffd drep off gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
XMoffs srep off gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
XMoffm mrep off gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
XMofft tail off gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
XMoffr xref off gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
XMoffk xsink off gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
.ends bias
