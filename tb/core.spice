snapbalun core: supply current of the drawn core with its transformer and coils, pd released, no tone
.include spice/xfmr.spice
.include spice/coil.spice
.include spice/snapbalun.spice

Vemf emf 0 dc 0
Rsource emf rfin 50
Xdut rfin outp outn iref pd ilo isw vdd 0 snapbalun
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Vpd pdrive 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
Rpd pdrive pd 100

* The run starts powered down and releases pd, because a transient started from the
* powered-up operating point of the per-finger extracted core crawled (the RF devices run
* the NQS model). The wake-up row holds every bias within 1% by 1 us, so the current is
* read after that.
.control
save vdd#branch
tran 1n 1.12u 0 2n
meas tran supply_avg avg vdd#branch from=1.02u to=1.12u
let idd = -supply_avg * 1000
echo "idd_ma = $&idd"
.endc
.end
