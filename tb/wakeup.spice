snapbalun wakeup: settling after power-down is released, no tone
.include spice/snapbalun.spice
.include tb/mixer_load.spice

Vemf emf 0 dc 0
Rsource emf rfin 50
Xdut rfin outp outn iref pd ilo isw vdd 0 snapbalun
Xmixer outp outn vdd 0 mixer_load
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Vpd pdrive 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
Rpd pdrive pd 100

.control
save vdd#branch xdut.xcore.vaux xdut.xcore.vlna xdut.xcore.vcas xdut.xcore.xlna_gp xdut.xcore.xlna_gn xdut.xcore.xaux_g1 xdut.xcore.xaux_g2 xdut.s1 xdut.s2
tran 1n 2.5u 0 2n
let supply = -vdd#branch
* inrush against the settled current
meas tran supply_peak max supply from=20.1n to=2.5u
meas tran supply_settled avg supply from=2.4u to=2.5u
let peak_ratio = supply_peak / supply_settled
let peak_ma = supply_peak * 1000
let settled_ma = supply_settled * 1000
echo "peak_ratio = $&peak_ratio"
echo "peak_ma = $&peak_ma"
echo "settled_ma = $&settled_ma"
wrdata wakeup.dat supply xdut.xcore.vaux xdut.xcore.vlna xdut.xcore.vcas xdut.xcore.xlna_gp xdut.xcore.xlna_gn xdut.xcore.xaux_g1 xdut.xcore.xaux_g2 xdut.s1 xdut.s2
.endc
.end
