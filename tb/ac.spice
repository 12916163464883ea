snapbalun ac: gain, imbalance and phase over the band
.include spice/snapbalun.spice
.include tb/mixer_load.spice

Vemf emf 0 dc 0 ac 1
Rsource emf rfin 50
Xdut rfin outp outn iref pd ilo isw vdd 0 snapbalun
Xmixer outp outn vdd 0 mixer_load
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Vpd pdrive 0 0
Rpd pdrive pd 100

.control
ac lin 18 2.4g 2.4835g
let gain = vdb(outp, outn)
wrdata ac.dat gain
let imbalance = abs(vdb(outp) - vdb(outn))
let phase_error = abs(180 - abs(cph(v(outp) / v(outn))) * 180 / pi)
let gain_min = vecmin(gain)
let imbalance_max = vecmax(imbalance)
let phase_max = vecmax(phase_error)
echo "gain_min_db = $&gain_min"
echo "imbalance_max_db = $&imbalance_max"
echo "phase_err_max_deg = $&phase_max"
.endc
.end
