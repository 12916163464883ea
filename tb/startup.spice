snapbalun start-up: vdd ramped from 0 with pd low, no tone
.include spice/snapbalun.spice
.include tb/mixer_load.spice
.param ramp=1u settle=5u
.csparam stop={ramp + settle}

* SUPPLY RAMP
* op solves at the dc value. The transient skips its operating point (uic) and starts
* with every node at 0 V, as the chip does at power-up.
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Iref vdd iref 50u
Vpd pd 0 0

* FRONT END, NO SIGNAL
Vemf emf 0 dc 0
Rsource emf rfin 50
Xdut rfin outp outn iref pd ilo isw vdd 0 snapbalun
Xmixer outp outn vdd 0 mixer_load

.control
* STEADY STATE
* The secondary carries the aux current from M1's source to M2's drain, and it stays a
* lumped model outside the core, so the probe survives extraction.
save vdd l.xdut.xpassives.xbalun.ls#branch xdut.xcore.vaux xdut.xcore.xbias_drep xdut.xcore.xbias_srep
op
let aux_op_ma = l.xdut.xpassives.xbalun.ls#branch * 1e3
let vaux_op_v = v(xdut.xcore.vaux)
echo "aux_op_ma = $&aux_op_ma"
echo "vaux_op_v = $&vaux_op_v"

* RAMP
tran 1n $&stop 0 2n uic
let aux = l.xdut.xpassives.xbalun.ls#branch * 1e3
let n = length(time) - 1
let aux_end_ma = aux[n]
let vaux_end_v = v(xdut.xcore.vaux)[n]
let aux_error_pct = 100 * (aux_end_ma / op1.aux_op_ma - 1)

* REPLICA BALANCE
* drep sits at srep only once the loop has taken hold. The op can land in the stuck
* state as well, so this check does not lean on it.
let replica = v(xdut.xcore.xbias_drep) - v(xdut.xcore.xbias_srep)
let replica_error_mv = replica[n] * 1e3

* SETTLING, LAST EXIT FROM THE 1 PERCENT BAND ABOUT THE OPERATING POINT
let error = abs(aux / op1.aux_op_ma - 1)
let k = n
while k gt 0 and error[k] lt 0.01
  let k = k - 1
end
let settle_us = time[k] * 1e6

foreach name aux_end_ma vaux_end_v aux_error_pct replica_error_mv settle_us
  let value = $name
  echo "$name = $&value"
end
.endc
.end
