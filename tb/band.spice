receiver band: 40 MHz tone above an LO near a band edge, from the operating point
.include spice/snapbalun.spice
.include spice/receiver.spice

* FREQUENCIES
* The record from 35 ns holds a whole number of LO periods, about 25 ns, and the tone sits one
* record's frequency above the LO, so the LO, the tone and the baseband each fall on a DFT bin
* of their own:
*   2xLO 4.80 GHz: 60 LO periods, 25.000 ns, tone 2.44000 GHz, baseband 40.000 MHz
*   2xLO 4.88 GHz: 61 LO periods, 25.000 ns, tone 2.48000 GHz, baseband 40.000 MHz
*   2xLO 4.967 GHz: 62 LO periods, 24.965 ns, tone 2.52356 GHz, baseband 40.056 MHz
.param flo2=4.88g
.param flo={flo2 / 2}
.param cycles={floor(flo * 25n + 0.5)}
.param record={cycles / flo}
.param tone={flo + 1 / record}
.param start=35n
.csparam flo={flo}
.csparam tone={tone}
.csparam start={start}
.csparam finish={start + record}

* RF TONE
Vemf emf 0 dc 0 sin(0 1m {tone} 0 0)
Rsource emf rfin 50

* LO AT TWICE THE FREQUENCY
Vlop lop 0 dc 0 sin(0 0.3 {flo2} 0 0)
Vlon lon 0 dc 0 sin(0 -0.3 {flo2} 0 0)
Rlop lop lo2p 50
Rlon lon lo2n 50

Xrx rfin lo2p lo2n bbip bbin bbqp bbqn iref pd vdd 0 receiver

* BASEBAND FILTER INPUT
* the stand-in of tb/rx.spice, returned to a copy of the receiver's vcm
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
* Both latches start with their true output high (ia and qbp), and the phase converters start
* in the matching state, which makes lo0 the first pulse after the I edge. The other start
* state of the divider exchanges lo0 with lo180 and lo90 with lo270.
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

* GATE START
* lo90 starts high and the other lines low. Each gate starts where its coupling capacitor holds
* the settled charge, about a gate swing of 0.93 vdd centred on vcm + Vth, so that the first
* pulses do not overlap and the residue after the settling time is a few mV.
.param gate_low={0.83 - 0.465 * vdd}
.ic v(xrx.xmixer.g0)={gate_low} v(xrx.xmixer.g90)={gate_low + 0.93 * vdd}
.ic v(xrx.xmixer.g180)={gate_low} v(xrx.xmixer.g270)={gate_low}

* Gear damps the LNA's output tank, as in tb/rotation.spice.
.option method=trap

.control
* RECORD
* The LO edges need 5 ps steps at most.
save bbip bbin bbqp bbqn xrx.outp xrx.outn @r.xrx.xmixer.xcmp.r1[i] @r.xrx.xmixer.xcmn.r1[i]
tran 1p $&finish 34n 5p
let i_diff = v(bbip) - v(bbin)
let q_diff = v(bbqp) - v(bbqn)
let rf_v = v(xrx.outp) - v(xrx.outn)
let rf_i = @r.xrx.xmixer.xcmp.r1[i] - @r.xrx.xmixer.xcmn.r1[i]
let lo_frequency = 0 * i_diff + flo
let tone_frequency = 0 * i_diff + tone
let record_start = 0 * i_diff + start
let record_stop = 0 * i_diff + finish
wrdata band.dat i_diff q_diff rf_v rf_i lo_frequency tone_frequency record_start record_stop
rusage time
.endc
.end
