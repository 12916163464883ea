receiver rx: 5 MHz tone above a 2.44 GHz LO, from the operating point
.include spice/snapbalun.spice
.include spice/receiver.spice

* RF TONE
* 1 mV EMF, small enough to stay linear
Vemf emf 0 dc 0 sin(0 1m 2.445g 0 0)
Rsource emf rfin 50

* LO AT TWICE THE FREQUENCY
* 0.3 V peak a side from 50 ohm; the lo cell couples it in through its own capacitors
Vlop lop 0 dc 0 sin(0 0.3 4.88g 0 0)
Vlon lon 0 dc 0 sin(0 -0.3 4.88g 0 0)
Rlop lop lo2p 50
Rlon lon lo2n 50

Xrx rfin lo2p lo2n bbip bbin bbqp bbqn iref pd vdd 0 receiver

* BASEBAND FILTER INPUT
* 5.62 kohm and 0.5 pF a node. The filter holds its input at vcm and draws no DC current,
* so its resistors return to a copy of the receiver's vcm.
Efilter filter 0 xrx.vcm 0 1
XRfip bbip filter 0 rppd w=1u l=21.6u
XRfin bbin filter 0 rppd w=1u l=21.6u
XRfqp bbqp filter 0 rppd w=1u l=21.6u
XRfqn bbqn filter 0 rppd w=1u l=21.6u
XCfip bbip 0 cap_cmim w=18.26u l=18.26u
XCfin bbin 0 cap_cmim w=18.26u l=18.26u
XCfqp bbqp 0 cap_cmim w=18.26u l=18.26u
XCfqn bbqn 0 cap_cmim w=18.26u l=18.26u

Vdd vdd 0 {vdd}
Iref vdd iref 50u
Vpd pd 0 0

* DIVIDER START
* The operating point would leave the latches balanced. Both start with their true output
* high, and the level shifters' latches to match, so lo0 is the first pulse after the I edge.
* The other start state flips the signs of I and Q together.
.ic v(xrx.xlo.ia)={vdd} v(xrx.xlo.ib)={vdd - 0.5} v(xrx.xlo.qbp)={vdd} v(xrx.xlo.qbn)={vdd - 0.5}
.ic v(xrx.xlo.xlevel0.mp)={vdd} v(xrx.xlo.xlevel0.mn)=0 v(xrx.xlo.xlevel0.dp)=0 v(xrx.xlo.xlevel0.dn)={vdd}
.ic v(xrx.xlo.xlevel0.rp)=0 v(xrx.xlo.xlevel0.rn)={vdd} v(xrx.xlo.xlevel0.sp)={vdd} v(xrx.xlo.xlevel0.sn)=0
.ic v(xrx.xlo.xlevel0.ap)=0 v(xrx.xlo.xlevel0.an)={vdd}
.ic v(xrx.xlo.xlevel90.mp)={vdd} v(xrx.xlo.xlevel90.mn)=0 v(xrx.xlo.xlevel90.dp)=0 v(xrx.xlo.xlevel90.dn)={vdd}
.ic v(xrx.xlo.xlevel90.rp)=0 v(xrx.xlo.xlevel90.rn)={vdd} v(xrx.xlo.xlevel90.sp)={vdd} v(xrx.xlo.xlevel90.sn)=0
.ic v(xrx.xlo.xlevel90.ap)=0 v(xrx.xlo.xlevel90.an)={vdd}
.ic v(xrx.xlo.p0)={vdd} v(xrx.xlo.p180)=0 v(xrx.xlo.p90)={vdd} v(xrx.xlo.p270)=0
.ic v(xrx.xlo.c0)={vdd} v(xrx.xlo.c180)=0 v(xrx.xlo.c90)={vdd} v(xrx.xlo.c270)=0
* The clock-loss detector starts as if the clock were present, else the operating point at
* ss_cold fails with the converters held at rest against their start.
.ic v(xrx.xlo.xdetect.sense)=0

* Gear damps the LNA's output tank, so this run uses the trapezoidal rule as tb/tran.spice does.
.option method=trap

.control
* RECORD
* 200 ns from 100 ns holds exactly 1 period of 5 MHz, 488 of the LO and 489 of the tone,
* so each frequency falls on a DFT bin of its own. The LO edges need 5 ps steps at most.
save bbip bbin bbqp bbqn rfin xrx.outp xrx.outn vdd vdd#branch xrx.vcm @r.xrx.xmixer.xcmp.r1[i] @r.xrx.xmixer.xcmn.r1[i]
tran 1p 300n 99n 5p
let i_diff = v(bbip) - v(bbin)
let q_diff = v(bbqp) - v(bbqn)
let rf_v = v(xrx.outp) - v(xrx.outn)
let rf_i = @r.xrx.xmixer.xcmp.r1[i] - @r.xrx.xmixer.xcmn.r1[i]
let supply = -vdd#branch * v(vdd)
wrdata rx.dat i_diff q_diff rfin rf_v rf_i supply
meas tran vcm_v avg v(xrx.vcm) from=100n to=300n
rusage time
.endc
.end
