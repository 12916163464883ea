coil known answers

Xcoil a 0 0 coil l=4n
Icoil 0 a dc 0 ac 1

.control
save v(a)

* INDUCTANCE
ac lin 3 99meg 101meg
let lc = imag(v(a))/(2*3.14159265*frequency)
let l_nh = lc[1]*1e9
echo "l_nh = $&l_nh"

* QUALITY FACTOR
ac lin 3 2.399g 2.401g
let qc = imag(v(a))/real(v(a))
let q = qc[1]
echo "q = $&q"

* SELF-RESONANCE
ac lin 2001 1g 41g
let xc = imag(v(a))
meas ac srf_hz when xc=0 fall=1
let srf_ghz = srf_hz/1e9
echo "srf_ghz = $&srf_ghz"
.endc
.end
