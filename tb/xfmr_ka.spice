transformer known answers

* PRIMARY DRIVEN, SECONDARY OPEN
Xpri p1 0 sp 0 xfmr
Ipri 0 p1 dc 0 ac 1

* SECONDARY DRIVEN, PRIMARY OPEN
Xsec pp 0 s1 0 xfmr
Isec 0 s1 dc 0 ac 1

.control
save v(p1) v(sp) v(s1)

* INDUCTANCE AND COUPLING
* Im Z / w at 100 MHz reads L - R^2 C, about 0.2 % below the winding inductance
ac lin 3 99meg 101meg
let w = 2*3.14159265*frequency
let lp = imag(v(p1))/w
let ls = imag(v(s1))/w
let lm = imag(v(sp))/w
let kk = lm/sqrt(lp*ls)
let l_primary_nh = lp[1]*1e9
let l_secondary_nh = ls[1]*1e9
let coupling = kk[1]
echo "l_primary_nh = $&l_primary_nh"
echo "l_secondary_nh = $&l_secondary_nh"
echo "coupling = $&coupling"

* QUALITY FACTOR
ac lin 3 2.399g 2.401g
let qp = imag(v(p1))/real(v(p1))
let qs = imag(v(s1))/real(v(s1))
let q_primary = qp[1]
let q_secondary = qs[1]
echo "q_primary = $&q_primary"
echo "q_secondary = $&q_secondary"

* SELF-RESONANCE
* The open secondary still resonates through its own capacitance and pulls the
* primary's first resonance down, so the winding alone is measured with k removed.
ac lin 2001 1g 21g
let xp = imag(v(p1))
meas ac srf_open_hz when xp=0 fall=1
let srf_open_ghz = srf_open_hz/1e9
echo "srf_open_ghz = $&srf_open_ghz"
alter @k.xpri.kps[k]=1e-6
ac lin 2001 1g 21g
let xp = imag(v(p1))
meas ac srf_hz when xp=0 fall=1
let srf_ghz = srf_hz/1e9
echo "srf_ghz = $&srf_ghz"
.endc
.end
