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
* The start of tb/lo.spice. The other start state flips the signs of I and Q together,
* which leaves their rotation as it is.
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

* Gear damps the LNA's output tank, so this run uses the trapezoidal rule as tb/rx.spice does.
.option method=trap

.control
* RECORD
* 35 ns lets the LO path and the 16 MHz baseband pole settle. The LO edges need 5 ps steps at most.
save bbip bbin bbqp bbqn xrx.outp xrx.outn @r.xrx.xmixer.xcmp.r1[i] @r.xrx.xmixer.xcmn.r1[i]
tran 1p 60n 34n 5p
let i_diff = v(bbip) - v(bbin)
let q_diff = v(bbqp) - v(bbqn)
wrdata rotation.dat i_diff q_diff

* BAND CENTRE
* the record of tb/band.spice at the centre of the band, for rx_band's comparison
let rf_v = v(xrx.outp) - v(xrx.outn)
let rf_i = @r.xrx.xmixer.xcmp.r1[i] - @r.xrx.xmixer.xcmn.r1[i]
let lo_frequency = 0 * i_diff + 2.44e9
let tone_frequency = 0 * i_diff + 2.48e9
let record_start = 0 * i_diff + 35e-9
let record_stop = 0 * i_diff + 60e-9
wrdata centre.dat i_diff q_diff rf_v rf_i lo_frequency tone_frequency record_start record_stop
rusage time
.endc
.end
