.subckt lo lo2p lo2n lo0 lo90 lo180 lo270 ilo pd vdrv vdd gnd

* POWER-DOWN AND CLOCK LOSS
* The divider free-runs near half the LO when the 2xLO stops, so the converters are held at
* rest (halt) while pd is high or the detector finds no clock.
Xdetect gp gn ilo pd halt run vdd gnd lo_detect

* BIAS
* The ilo leg is off while pd is high, and Mbiasoff then holds every gate bias at gnd.
XMdiode ilo ilo gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1        ; 50 uA, the unit of the buffer and clock pairs
XMbiasoff ilo pd gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
XCbias ilo gnd cap_cmim w=20u l=20u                           ; 0.6 pF, keeps the clock off the bias line

* INPUT BUFFER
XCinp lo2p gp cap_cmim w=10u l=10u                            ; 150 fF
XCinn lo2n gn cap_cmim w=10u l=10u
XRgp ilo gp gnd rhigh w=0.5u l=3.3u                           ; 10 kohm, 100 MHz with Cin
XRgn ilo gn gnd rhigh w=0.5u l=3.3u
XMbufp bufn gp gnd gnd sg13_lv_nmos w=3u l=0.13u ng=2         ; 75 uA idle, about 0.15 mA with the 0.6 Vpp drive
XMbufn bufp gn gnd gnd sg13_lv_nmos w=3u l=0.13u ng=2
XRbufp vdd bufp gnd rppd w=1u l=9.5u                          ; 2.5 kohm, 0.5 Vpp on the clock pairs
XRbufn vdd bufn gnd rppd w=1u l=9.5u

* CLOCK COUPLING
XCckp bufp ckp cap_cmim w=10u l=10u                           ; 150 fF
XCckn bufn ckn cap_cmim w=10u l=10u
XRckp ilo ckp gnd rhigh w=0.5u l=3.3u                         ; 10 kohm
XRckn ilo ckn gnd rhigh w=0.5u l=3.3u

* DIVIDER
* Latch a is transparent while ckp is high and latch b while ckn is high; b feeds a inverted.
* The clock pairs have no tail, so the stack fits at 1.08 V and -40 C.
Xlatcha ia ib qbn qbp ckp ckn vdd gnd lo_latch
Xlatchb qbp qbn ia ib ckn ckp vdd gnd lo_latch

* PHASES
* p0 and c0 follow ia, p90 and c90 qbp, p180 and c180 ib, p270 and c270 qbn.
Xlevel0 ia ib p0 p180 halt run vdd gnd lo_level
Xlevel90 qbp qbn p90 p270 halt run vdd gnd lo_level

* PHASE BUFFERS
* The converters drive only these, so that they reach the rails at 5.5 GHz at ss_cold.
Xbuffer0 p0 c0 vdd gnd lo_buffer
Xbuffer90 p90 c90 vdd gnd lo_buffer
Xbuffer180 p180 c180 vdd gnd lo_buffer
Xbuffer270 p270 c270 vdd gnd lo_buffer

* PULSES
* Each pulse is the AND of its own phase and the one before, so it starts when its phase
* rises and ends when the one before falls, both edges through the same NAND and driver.
Xpulse0 c0 c270 lo0 vdrv vdd gnd lo_pulse
Xpulse90 c90 c0 lo90 vdrv vdd gnd lo_pulse
Xpulse180 c180 c90 lo180 vdrv vdd gnd lo_pulse
Xpulse270 c270 c180 lo270 vdrv vdd gnd lo_pulse
.ends lo

* CLOCK-LOSS DETECTOR
* Mdetp and Mdetn sit at the clock pairs' bias and each carries a quarter of the ilo diode's
* current, 25 uA together, against Mup's 37.5 uA. The 2xLO drive rectifies in them and pulls sense
* low; with no clock Mup wins and sense rises within about 12 ns. A drive of 0.15 V peak a side
* is still taken for a clock.
.subckt lo_detect gp gn ilo pd halt run vdd gnd
XMdetp sense gp gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdetn sense gn gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XMref pref ilo gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1        ; 12.5 uA
XMpref pref pref vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
XMup sense pref vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1          ; 1.5 times the pair at rest
XCsense sense gnd cap_cmim w=8u l=8u                           ; 0.1 pF, holds sense low between the clock's peaks

* HALT
XMnorp1 nor1 pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMnorp2 run sense nor1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMnorn1 run pd gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XMnorn2 run sense gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XMhaltn halt run gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
XMhaltp halt run vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends lo_detect

.subckt lo_latch qp qn dp dn track hold vdd gnd
XRp vdd qp gnd rppd w=1u l=15u                                ; 4 kohm, 0.5 to 0.65 V swing
XRn vdd qn gnd rppd w=1u l=15u
XMtrack st track gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2       ; twice the diode, gate at its voltage plus the clock
XMhold sh hold gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2
XMdp qn dp st gnd sg13_lv_nmos w=2u l=0.13u ng=2              ; small, so the 4 kohm loads see little capacitance
XMdn qp dn st gnd sg13_lv_nmos w=2u l=0.13u ng=2
XMlp qn qp sh gnd sg13_lv_nmos w=2u l=0.13u ng=2
XMln qp qn sh gnd sg13_lv_nmos w=2u l=0.13u ng=2
.ends lo_latch

* CML TO CMOS
* Two tailless pairs, each into a 1:2 PMOS mirror, turn the latch outputs into mp (high while
* inp is high) and mn, and an inverter brings each near the rails. The mirror pulls up faster
* than the pair pulls down, which stretched the landed phases to 65 to 76% at 5.5 GHz at the ss
* corners. Each inverter output therefore reaches a restoring inverter through a capacitor, and
* rhigh holds that inverter at its own threshold, so it switches at the mean of its input and
* the phases stay near 50%. The restoring inverter needs the near-rail swing: fed from the
* mirror outputs directly, it stayed short of the rails at 5.5 GHz at ss_cold. While pd is high
* the latch outputs rest at vdd, Mfoot and Mhead cut the pairs, mirrors and restoring
* inverters, the rest devices pull the mirror and restoring outputs low, and both phases rest
* low.
.subckt lo_level inp inn outp outn pd pdb vdd gnd

* PAIRS AND MIRRORS
XMap xp inp f gnd sg13_lv_nmos w=1u l=0.13u ng=1
XMbp mp inn f gnd sg13_lv_nmos w=1u l=0.13u ng=1
XMdp xp xp h vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMmp mp xp h vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMan xn inn f gnd sg13_lv_nmos w=1u l=0.13u ng=1
XMbn mn inp f gnd sg13_lv_nmos w=1u l=0.13u ng=1
XMdn xn xn h vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMmn mn xn h vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMfoot f pdb gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2
XMhead h pd vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4
XMrestmp mp pd gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrestmn mn pd gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1

* FIRST INVERTERS
XMn0p dp mp gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1            ; 1:4, so that it switches near the middle of mp's swing
XMp0p dp mp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMn0n dn mn gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
XMp0n dn mn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

* RESTORING INVERTERS
XCrp dp rp cap_cmim w=5.8u l=5.8u                             ; 50 fF
XCrn dn rn cap_cmim w=5.8u l=5.8u
XRrp sp rp gnd rhigh w=0.5u l=7.3u                            ; 20 kohm, 1 ns with the coupling capacitor
XRrn sn rn gnd rhigh w=0.5u l=7.3u
XMsnp sp rp gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1
XMspp sp rp h vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMsnn sn rn gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1
XMspn sn rn h vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMrestsp sp pd gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrestsn sn pd gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1

* OUTPUT STAGES
XMn1p ap sp gnd gnd sg13_lv_nmos w=3u l=0.13u ng=1
XMp1p ap sp vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1
XMn2p outp ap gnd gnd sg13_lv_nmos w=6u l=0.13u ng=1
XMp2p outp ap vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2
XMn1n an sn gnd gnd sg13_lv_nmos w=3u l=0.13u ng=1
XMp1n an sn vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1
XMn2n outn an gnd gnd sg13_lv_nmos w=6u l=0.13u ng=1
XMp2n outn an vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2

* KEEPERS
* Weak cross-coupled inverters make each edge of one phase meet the opposite edge of the other.
XMkeep k pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMkfoot kf pdb gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1
XMkapn an ap kf gnd sg13_lv_nmos w=0.5u l=0.13u ng=1          ; a quarter of the stage it couples
XMkapp an ap k vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMkann ap an kf gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XMkanp ap an k vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMkopn outn outp kf gnd sg13_lv_nmos w=1u l=0.13u ng=1
XMkopp outn outp k vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMkonn outp outn kf gnd sg13_lv_nmos w=1u l=0.13u ng=1
XMkonp outp outn k vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends lo_level

* PHASE BUFFER
.subckt lo_buffer in out vdd gnd
XMn1 mid in gnd gnd sg13_lv_nmos w=7u l=0.13u ng=1
XMp1 mid in vdd vdd sg13_lv_pmos w=11u l=0.13u ng=2
XMn2 out mid gnd gnd sg13_lv_nmos w=16u l=0.13u ng=4          ; two NAND inputs
XMp2 out mid vdd vdd sg13_lv_pmos w=26u l=0.13u ng=4
.ends lo_buffer

* 25% PULSE AND LINE DRIVER
* start drives the NMOS next to the output, so that the start waits on one device only. The
* start runs through the NMOS stack and the end through one PMOS, so the PMOS sets the width.
.subckt lo_pulse start end out vdrv vdd gnd
XMna nand start x gnd sg13_lv_nmos w=24u l=0.13u ng=4
XMnb x end gnd gnd sg13_lv_nmos w=24u l=0.13u ng=4
XMpa nand start vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8
XMpb nand end vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8         ; the end keeps pace with the stack, so pulses stay under 25% in mismatch
XMdrvp out nand vdrv vdrv sg13_lv_pmos w=32u l=0.13u ng=8     ; input near the line's own load, fan-out about 1
XMdrvn out nand gnd gnd sg13_lv_nmos w=28u l=0.13u ng=4       ; falls faster than the PMOS rises
.ends lo_pulse
