.subckt bias iref pd vaux vauxrep vlna vcas off ilo isw vdd gnd

* POWER-DOWN LOGIC
XMinvn1 pdb pd gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
XMinvp1 pdb pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMinvn2 off pdb gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1        ; also drives the aux cell
XMinvp2 off pdb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

* REFERENCE
* Msink sits under a low-voltage cascode so that its drain follows Mref's. Without it,
* pgate moves with vdd and channel-length modulation shifts every mirrored current by 3 to 4%.
XRref iref bref gnd rppd w=1u l=17u                            ; 4.4 kohm, 0.22 V at 50 uA
XMrefc bref iref xref gnd sg13_lv_nmos w=10u l=0.5u ng=2
XMref xref bref gnd gnd sg13_lv_nmos w=10u l=1u ng=2           ; 25 uA a finger
XMsinkc pgate iref xsink gnd sg13_lv_nmos w=5u l=0.5u ng=1
XMsink xsink bref gnd gnd sg13_lv_nmos w=5u l=1u ng=1          ; 25 uA, one finger
XMsteer iref off gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1        ; sinks the reference while off

* PMOS MIRROR
XMpdiode pgate pgate vdd vdd sg13_lv_pmos w=10u l=1u ng=2      ; 12.5 uA a finger
XMpoff pgate pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMpaux drep pgate vdd vdd sg13_lv_pmos w=30u l=1u ng=6         ; 75 uA, one M2 finger
XMplna vlna pgate vdd vdd sg13_lv_pmos w=72.8u l=1u ng=16      ; 182 uA, sets 2.8 mA a side at tt with M5rep
XMpcas vcas pgate vdd vdd sg13_lv_pmos w=10u l=1u ng=2         ; 25 uA
XMptail tail pgate vdd vdd sg13_lv_pmos w=10u l=1u ng=2        ; 25 uA
XMpilo ilo pgate vdd vdd sg13_lv_pmos w=20u l=1u ng=4         ; 50 uA to the LO path
XMpisw isw pgate vdd vdd sg13_lv_pmos w=20u l=1u ng=4         ; 50 uA to the switch drive

* AUX REPLICA
* M1rep (M1's density) over one M2 finger at 75 uA, so srep is the s2 level.
* The replica gates have a pin of their own, vauxrep, so that a bench can open the loop
* at the cell's edge. The core ties vauxrep to vaux.
XM1rep vdd pdb srep gnd sg13_lv_nmos w=37.5u l=0.13u ng=5      ; gate at vdd while on, M1's density
XM2stack srep vauxrep gnd gnd sg13_lv_nmos w=5u l=0.13u ng=1
XM2rep drep vauxrep gnd gnd sg13_lv_nmos w=5u l=0.13u ng=1     ; 1:4 to M2

* LOOP AMPLIFIER
* The loop sets vaux so that M2rep carries its 75 uA with drep equal to srep, which keeps
* DIBL out of the M2 mirror at every supply.
XMina ma drep tail vdd sg13_lv_pmos w=20u l=0.5u ng=2
XMinb vaux srep tail vdd sg13_lv_pmos w=20u l=0.5u ng=2
XMla ma ma gnd gnd sg13_lv_nmos w=2u l=1u ng=1
XMlb vaux ma gnd gnd sg13_lv_nmos w=2u l=1u ng=1
XCaux vaux zaux cap_cmim w=60u l=60u                           ; 5.4 pF, dominant pole
XRaux zaux gnd gnd rppd w=2u l=3.85u                           ; 500 ohm, zero for phase margin

* START-UP
* When the mirror comes up with vaux low, drep and srep both rise near vdd and the pair is off.
* This follower lifts vaux until M2rep pulls drep down. In normal operation it carries at most
* about 1 uA (ff_cold), which leaves 40 dB of loop gain.
XMstart vdd drep vaux gnd sg13_lv_nmos w=2u l=0.5u ng=1        ; sized so vaux reaches its level within 0.4 us

* LNA REPLICA
* The vlna leg carries 182 uA because it must charge both LNA gates (about 21 pF each)
* after pd falls, and at 50 uA that slewing alone took 0.4 us.
* M5rep runs at about 1.7 times M5's current density, so M3rep sits a little below M3's drain
* voltage. Over the CI and crossing corners this holds the LNA current within 2.65 to 2.92 mA,
* where M5rep at half density gave 2.58 to 2.95 mA.
XM5rep vlna vcas mrep gnd sg13_lv_nmos w=5u l=0.13u ng=1
XM3rep mrep vlna gnd gnd sg13_lv_nmos w=40u l=0.13u ng=8       ; 1:15 to M3, 2.8 mA a side at tt
XClna vlna gnd cap_cmim w=30u l=30u                            ; 1.35 pF

* CASCODE BIAS
* At the ss corners vcas comes within 0.1 V of vdd and Mpcas leaves saturation, which only
* lowers vcas a little.
XM5cas vcas vcas xcas gnd sg13_lv_nmos w=5u l=0.13u ng=1
XRcas xcas gnd gnd rppd w=1u l=80u                             ; 20.7 kohm, M3 about 0.15 V above Vdsat
XCcas vcas gnd cap_cmim w=30u l=30u                            ; 1.35 pF

* VLNA RELEASE
* vlna is held at gnd after pd falls until vcas has risen. M5rep is off while vcas is low, so
* the vlna leg would lift the LNA gates towards vdd, and the pair drew 2.2 to 2.7 times its
* settled current once the cascodes turned on.
XMholdp hold vcas vdd vdd sg13_lv_pmos w=1u l=2u ng=1          ; weak, so hold sits at gnd with vcas up at ff_cold
XMholdn hold vcas gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1

* CLAMPS WHILE POWERED DOWN
* srep and xsink float, so that M1rep and Msinkc leak through a stack and not across the whole supply.
XMoffaux vaux off gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
XMofflna vlna hold gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1      ; also holds vlna until vcas is up
XMoffcas vcas off gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
XMoffd drep off gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
XMoffm mrep off gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
XMofft tail off gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
XMoffr xref off gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
.ends bias
