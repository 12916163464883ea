snapbalun noise: NF over the band, source counted at 290 K
.include spice/snapbalun.spice
.include tb/mixer_load.spice

* the source resistor is noiseless; the reduction adds its 290 K noise
Vemf emf 0 dc 0 ac 1
Rsource emf rfin 50 noisy=0
Xdut rfin outp outn iref pd ilo isw vdd 0 snapbalun
Xmixer outp outn vdd 0 mixer_load
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Vpd pdrive 0 0
Rpd pdrive pd 100

.control
noise v(outp, outn) Vemf lin 18 2.4g 2.4835g
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
