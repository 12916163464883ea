receiver rotation: 40 MHz tone above a 2.44 GHz LO, from the operating point
.include spice/snapbalun.spice
.include spice/receiver.spice

* RF TONE
* 1 mV EMF at 2.48 GHz. The 40 MHz baseband period is 61 LO periods and 62 of the tone,
* so one period of it from 35 to 60 ns falls on a DFT bin with the LO on bins of their own.
Vemf emf 0 dc 0 sin(0 1m 2.48g 0 0)
Rsource emf rfin 50

* LO AT TWICE THE FREQUENCY
Vlop lop 0 dc 0 sin(0 0.3 4.88g 0 0)
Vlon lon 0 dc 0 sin(0 -0.3 4.88g 0 0)
Rlop lop lo2p 50
Rlon lon lo2n 50

Xrx rfin lo2p lo2n bbip bbin bbqp bbqn iref pd vdd 0 receiver

* BASEBAND FILTER INPUT
* the same stand-in as tb/rx.spice, returned to a copy of the receiver's vcm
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
* The start of tb/rx.spice. The other start state flips the signs of I and Q together,
* which leaves their rotation as it is.
.ic v(xrx.xlo.ia)={vdd} v(xrx.xlo.ib)={vdd - 0.5} v(xrx.xlo.qbp)={vdd} v(xrx.xlo.qbn)={vdd - 0.5}
.ic v(xrx.xlo.xlevel0.mp)={vdd} v(xrx.xlo.xlevel0.mn)=0 v(xrx.xlo.xlevel0.bp)=0 v(xrx.xlo.xlevel0.bn)={vdd}
.ic v(xrx.xlo.xlevel90.mp)={vdd} v(xrx.xlo.xlevel90.mn)=0 v(xrx.xlo.xlevel90.bp)=0 v(xrx.xlo.xlevel90.bn)={vdd}
.ic v(xrx.xlo.c0)={vdd} v(xrx.xlo.c180)=0 v(xrx.xlo.c90)={vdd} v(xrx.xlo.c270)=0

* Gear damps the LNA's output tank, so this run uses the trapezoidal rule as tb/rx.spice does.
.option method=trap

.control
* RECORD
* 35 ns lets the LO path and the 16 MHz baseband pole settle. The LO edges need 5 ps steps at most.
save bbip bbin bbqp bbqn
tran 1p 60n 34n 5p
let i_diff = v(bbip) - v(bbin)
let q_diff = v(bbqp) - v(bbqn)
wrdata rotation.dat i_diff q_diff
rusage time
.endc
.end
