.subckt lo lo2p lo2n lo0 lo90 lo180 lo270 ilo pd vdrv vdd gnd

* POWER-DOWN LOGIC
XMpdn pdb pd gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XMpdp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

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
Xwbufp bufp gnd cparasitic c=5f
Xwbufn bufn gnd cparasitic c=5f

* CLOCK COUPLING
XCckp bufp ckp cap_cmim w=10u l=10u                           ; 150 fF
XCckn bufn ckn cap_cmim w=10u l=10u
XRckp ilo ckp gnd rhigh w=0.5u l=3.3u                         ; 10 kohm
XRckn ilo ckn gnd rhigh w=0.5u l=3.3u
Xwckp ckp gnd cparasitic c=5f
Xwckn ckn gnd cparasitic c=5f

* DIVIDER
* Latch a is transparent while ckp is high and latch b while ckn is high; b feeds a inverted.
* The clock pairs have no tail, so the stack fits at 1.08 V and -40 C.
Xlatcha ia ib qbn qbp ckp ckn vdd gnd lo_latch
Xlatchb qbp qbn ia ib ckn ckp vdd gnd lo_latch

* PHASES
* c0 follows ia, c90 follows qbp, c180 ib and c270 qbn.
Xlevel0 ia ib c0 c180 pd pdb vdd gnd lo_level
Xlevel90 qbp qbn c90 c270 pd pdb vdd gnd lo_level

* PHASE BUFFERS
* The converters swing short of the rails at ss_cold with slow edges, and pulse gates fed
* from them directly started their pulses 57 ps after the phase there.
Xbuf0 c0 b0 vdd gnd lo_buffer
Xbuf90 c90 b90 vdd gnd lo_buffer
Xbuf180 c180 b180 vdd gnd lo_buffer
Xbuf270 c270 b270 vdd gnd lo_buffer

* PULSES AND DRIVERS
* Each pulse starts on its own phase and ends when the one before falls, so every phase
* drives one start input and one end input and the four paths stay alike.
Xgate0 b0 b270 lo0 vdrv vdd gnd lo_pulse
Xgate90 b90 b0 lo90 vdrv vdd gnd lo_pulse
Xgate180 b180 b90 lo180 vdrv vdd gnd lo_pulse
Xgate270 b270 b180 lo270 vdrv vdd gnd lo_pulse
.ends lo

.subckt lo_latch qp qn dp dn track hold vdd gnd
XRp vdd qp gnd rppd w=1u l=15u                                ; 4 kohm, 0.5 to 0.65 V swing, enough to switch the level shifter's pairs
XRn vdd qn gnd rppd w=1u l=15u
XMtrack st track gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2       ; twice the diode, gate at its voltage plus the clock
XMhold sh hold gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2
XMdp qn dp st gnd sg13_lv_nmos w=2u l=0.13u ng=2              ; small, so the 4 kohm loads see little capacitance
XMdn qp dn st gnd sg13_lv_nmos w=2u l=0.13u ng=2
XMlp qn qp sh gnd sg13_lv_nmos w=2u l=0.13u ng=2
XMln qp qn sh gnd sg13_lv_nmos w=2u l=0.13u ng=2
Xwqp qp gnd cparasitic c=5f
Xwqn qn gnd cparasitic c=5f
.ends lo_latch

* CML TO CMOS
* Two pairs without a tail, each into a PMOS mirror, turn one latch's outputs into a true
* and a complementary rail signal. A weak cross-coupled pair of inverters between the two
* makes each edge of one coincide with the opposite edge of the other, which holds the duty
* cycle near 50% at every corner. A self-biased inverter would sit below both thresholds at
* ss_cold and 1.08 V. While pd is high the latch outputs rest at vdd, Mfoot and Mhead open
* the pairs and mirrors, Mkeep and Mkfoot cut the keepers and the rest devices hold both
* phases low. Mhead matters because the pairs stay on and would otherwise carry the mirrors'
* current into the rest devices.
.subckt lo_level inp inn outp outn pd pdb vdd gnd
XMap xp inp f gnd sg13_lv_nmos w=1u l=0.13u ng=1              ; 0.7 um and below leave mp short of the rails at ss_cold
XMbp mp inn f gnd sg13_lv_nmos w=1u l=0.13u ng=1
XMdp xp xp h vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMmp mp xp h vdd sg13_lv_pmos w=2u l=0.13u ng=1             ; 1:2, so mp rises about as fast as it falls
XMan xn inn f gnd sg13_lv_nmos w=1u l=0.13u ng=1
XMbn mn inp f gnd sg13_lv_nmos w=1u l=0.13u ng=1
XMdn xn xn h vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMmn mn xn h vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMfoot f pdb gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2
XMhead h pd vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4
XMkeep k pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMkpn mn mp gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1          ; weak, 1 um each stuck the pairs at ss_cold
XMkpp mn mp k vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMknn mp mn gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1
XMknp mp mn k vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMrestp mp pd gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrestn mn pd gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1
XMn1p bp mp gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1
XMp1p bp mp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMn2p outp bp gnd gnd sg13_lv_nmos w=3u l=0.13u ng=2          ; fan-out 2 into two NAND inputs
XMp2p outp bp vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XMn1n bn mn gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1
XMp1n bn mn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMn2n outn bn gnd gnd sg13_lv_nmos w=3u l=0.13u ng=2
XMp2n outn bn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XMkfoot kf pdb gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1
XMkbpn bn bp kf gnd sg13_lv_nmos w=0.4u l=0.13u ng=1          ; a quarter of the stage it couples
XMkbpp bn bp vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XMkbnn bp bn kf gnd sg13_lv_nmos w=0.4u l=0.13u ng=1
XMkbnp bp bn vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XMkopn outn outp gnd gnd sg13_lv_nmos w=0.75u l=0.13u ng=1    ; a quarter of the stage it couples
XMkopp outn outp k vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XMkonn outp outn gnd gnd sg13_lv_nmos w=0.75u l=0.13u ng=1
XMkonp outp outn k vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
Xwmp mp gnd cparasitic c=1f
Xwmn mn gnd cparasitic c=1f
Xwbp bp gnd cparasitic c=1f
Xwbn bn gnd cparasitic c=1f
Xwoutp outp gnd cparasitic c=3f
Xwoutn outn gnd cparasitic c=3f
.ends lo_level

* PHASE BUFFER
.subckt lo_buffer in out vdd gnd
XMn1 mid in gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1
XMp1 mid in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMn2 out mid gnd gnd sg13_lv_nmos w=6u l=0.13u ng=2           ; two NAND inputs and an end inverter, 42 um of gate
XMp2 out mid vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2
Xwmid mid gnd cparasitic c=1f
Xwout out gnd cparasitic c=3f
.ends lo_buffer

* 25% PULSE AND SWITCH DRIVER
* The NAND turns the driver's PMOS on for the pulse, and an inverter on the end input turns
* Mend on, so that the pulse's end does not wait for pbb to cross the PMOS's threshold. The
* end inverter's PMOS sets the width: with 8 um the widest pulse at vcm + Vth is 24.4% of the
* period (ss_hot, 4.967 GHz), and 12 um leaves ss_cold at 19.6%.
.subckt lo_pulse start end out vdrv vdd gnd
XMna pbb end x gnd sg13_lv_nmos w=12u l=0.13u ng=2
XMnb x start gnd gnd sg13_lv_nmos w=12u l=0.13u ng=2          ; sets the pulse's start
XMpa pbb end vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2           ; turns the driver off at the end
XMpb pbb start vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         ; never sets an edge
XMpe e end vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2             ; sets the pulse's end
XMne e end gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1             ; e falls a quarter period before the pulse starts
XMdrive out pbb vdrv vdrv sg13_lv_pmos w=24u l=0.13u ng=4     ; two 20 um switch gates and their lines
XMend out e gnd gnd sg13_lv_nmos w=12u l=0.13u ng=2
XMhold out pbb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1         ; holds the line low between pulses
Xwpbb pbb gnd cparasitic c=3f
Xwe e gnd cparasitic c=2f
Xwout out gnd cparasitic c=10f
.ends lo_pulse
