snapbalun tran: 2.44 GHz tone after power-down is released
.include spice/snapbalun.spice
.include tb/mixer_load.spice

* 1 mV EMF tone, small enough to stay linear at the output
Vemf emf 0 dc 0 sin(0 1m 2.44g 0 0)
Rsource emf rfin 50
Xdut rfin outp outn iref pd ilo isw vdd 0 snapbalun
Xmixer outp outn vdd 0 mixer_load
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Vpd pdrive 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
Rpd pdrive pd 100

* Gear integration damps the output tank by about 1.7 dB at 25 ps steps, so this run
* uses the trapezoidal rule (within 0.05 dB of gear at 10 ps steps).
.option method=trap

.control
save outp outn vdd#branch vdd
tran 10p 1.05u 0 25p
let output = v(outp) - v(outn)
meas tran output_pp pp output from=1.0u to=1.05u
meas tran supply_avg avg vdd#branch from=0.95u to=1.05u
let gain = 20 * log10(output_pp / 2m)
let power = -supply_avg * v(vdd)[0] * 1000
echo "gain_db = $&gain"
echo "power_mw = $&power"
.endc
.end
